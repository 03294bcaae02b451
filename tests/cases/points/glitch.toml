# Glitch bench points: every combination of the pairs, aggressor edges, victim levels, lengths
# and aggressor input slews below, 396 points in all. Each configured cell must be the
# aggressor in one pair and the victim in one, or the bench refuses the list: the five gates
# after inv_2 and buf_8 drive each other round a cycle, buf_8 drives a21oi_1 (the weakest
# holder, held high) and xor2_1 drives inv_2. A 0.7 ns input gives the cell's output edge a
# shape of its own. No slew lies on a fit grid; the bench refuses the list if one does.
# `make full` takes every pair of the configured cells instead.

receiver = "sky130_fd_sc_hd__inv_2"
pairs = [
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_8"],
    ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_1"],
    ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_1"],
    ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__xor2_1"],
    ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__nand2_1"],
    ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_1"],
    ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_2"],
]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low", "high"]
lengths_um = [150, 700, 1500]
slews_ns = [0.04, 0.2, 0.7]
