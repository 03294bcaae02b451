* A made-up two-input NAND, which is neither a plain nor a clocked inverter
.subckt nand A B Y VDD GND
Xn1 Y A mid GND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xn2 mid B GND GND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
Xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
