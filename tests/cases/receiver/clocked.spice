* A made-up clocked inverter: D's devices in series with devices gated by CK and its complement
.subckt clocked D CK CKB Y VDD GND
Xn1 mid_n D GND GND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xn2 Y CK mid_n GND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp1 mid_p D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xp2 Y CKB mid_p VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends
