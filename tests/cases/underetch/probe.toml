# A probe of the under-etch bench that shares no pair, length or slew with the thesis case, for
# choosing the victim's chord kind without spending the committed case on it. The defect is the
# thesis's.

receiver = "sky130_fd_sc_hd__inv_2"
blocks = 20
coupling = [2.5, 4, 7, 6, 4.5, 2]
conductance = [125, 200, 1000, 333.3, 142.8, 100]
gm_per_um = 0.5e-7
length_um = 450
positions = {near = 1, middle = 8, far = 15}

pairs = [
    ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_1"],
    ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_8"],
    ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__xor2_1"],
]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low", "high"]
slews_ns = [0.1]
