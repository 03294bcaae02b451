# Eight data inputs of port 0 of the SRAM macro, routed side by side on met2 from the
# integrator's drivers. Each bit names the cell input that switches its driver, with the side
# inputs that sensitise it; neighbours are unlike cells so that their responses peak apart.
macro = "sky130_sram_1kbyte_1rw1r_32x256_8"
layer = "met2"
length_um = 700
slew_ns = 0.2

[[bit]]
pin = "din0[0]"
cell = "sky130_fd_sc_hd__nand3_1"
input = "C"
when = "A&B"

[[bit]]
pin = "din0[1]"
cell = "sky130_fd_sc_hd__a21oi_1"
input = "A1"
when = "A2&!B1"

[[bit]]
pin = "din0[2]"
cell = "sky130_fd_sc_hd__xor2_1"
input = "A"
when = "!B"

[[bit]]
pin = "din0[3]"
cell = "sky130_fd_sc_hd__nand2_1"
input = "B"
when = "A"

[[bit]]
pin = "din0[4]"
cell = "sky130_fd_sc_hd__nand3_1"
input = "A"
when = "B&C"

[[bit]]
pin = "din0[5]"
cell = "sky130_fd_sc_hd__a21oi_1"
input = "A2"
when = "A1&!B1"

[[bit]]
pin = "din0[6]"
cell = "sky130_fd_sc_hd__xor2_1"
input = "B"
when = "A"

[[bit]]
pin = "din0[7]"
cell = "sky130_fd_sc_hd__nand3_1"
input = "C"
when = "A&B"
