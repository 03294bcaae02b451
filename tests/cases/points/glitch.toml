# Glitch bench points: every combination of the pairs, aggressor edges, victim levels, lengths
# and aggressor input slews below, 96 points in all. The slews lie on no fit grid; the bench
# refuses the list if one does. `make full` takes every pair of the configured cells instead.

receiver = "sky130_fd_sc_hd__inv_2"
pairs = [
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_8"],
]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low", "high"]
lengths_um = [150, 700, 1500]
slews_ns = [0.04, 0.2]
