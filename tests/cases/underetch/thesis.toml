# The thesis's under-etch case (Section 3.2.2): 6 of 20 blocks on a 200 um pair carry the
# coupling factors k_i and conductance factors w_i below, over a nominal mutual conductance of
# 0.5e-7 S per um; spread over the line they give k = 2 and w = 95.7. The positions give the
# first defective block in ngspice: blocks 1 to 6 (near), 8 to 13 (middle) and 15 to 20 (far).
#
# The four cell pairs take each of the seven cells once: inv_2 beside inv_2 stands for the
# thesis's equal drivers and is the case of design review finding DR-4, buf_8 is a strong
# aggressor beside the series pull-downs of nand3_1, and the other two pairs take the gates
# that are left. Both slews are the drivers' unseen ones; no slew lies on a fit grid.

receiver = "sky130_fd_sc_hd__inv_2"
blocks = 20
coupling = [2.5, 4, 7, 6, 4.5, 2]
conductance = [125, 200, 1000, 333.3, 142.8, 100]
gm_per_um = 0.5e-7
length_um = 200
positions = {near = 1, middle = 8, far = 15}

pairs = [
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1"],
    ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_1"],
    ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__nand2_1"],
]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low", "high"]
slews_ns = [0.04, 0.2]
