# Glitch probe points for `python -m mextalk.probe`: every combination below, 64 points. The
# list was chosen to share no length and no slew with the fixed list (150, 700 and 1500 um;
# 0.04, 0.2 and 0.7 ns), so that a change it suggests is not judged on the points it was
# found on. buf_8 drives the three victims of the fixed list's worst points, and nand2_1
# beside nand3_1 stands for the small cells. No slew lies on a fit grid of these cells.

receiver = "sky130_fd_sc_hd__inv_2"
pairs = [
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_8"],
    ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_1"],
    ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1"],
]
aggressor_edges = ["rise", "fall"]
victim_holds = ["low", "high"]
lengths_um = [100, 300]
slews_ns = [0.5, 0.9]
