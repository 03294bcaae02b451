# Push-out probe points for `python -m mextalk.pushout_probe` and for the choice of the
# two-stage cells by `python -m mextalk.bench pushout --case`: every combination below, 16
# points. The list shares no length and no slew with the fixed list (150, 700 and 1500 um;
# 0.04, 0.2 and 0.7 ns), so that what it shows about the two-stage cells is not found on the
# points it is then judged on. mux2_1 is the victim in one setting and the aggressor in
# another, so that it falls as either; buf_8 rises as the victim, and xor2_1 switches as the
# aggressor, where both its arcs are two-stage (as the victim its arcs are not). The other
# cell is a21oi_1 throughout: the fixed list's run admitted every a21oi_1 arc it took. No slew
# lies on a fit grid of these cells.

receiver = "sky130_fd_sc_hd__inv_2"
victim_edges = ["rise", "fall"]
aggressor_counts = [1, 3]

settings = [
    {victim = "sky130_fd_sc_hd__mux2_1", aggressor = "sky130_fd_sc_hd__a21oi_1", length_um = 400, slew_ns = 0.1},
    {victim = "sky130_fd_sc_hd__a21oi_1", aggressor = "sky130_fd_sc_hd__mux2_1", length_um = 1000, slew_ns = 0.4},
    {victim = "sky130_fd_sc_hd__buf_8", aggressor = "sky130_fd_sc_hd__a21oi_1", length_um = 1000, slew_ns = 0.1},
    {victim = "sky130_fd_sc_hd__a21oi_1", aggressor = "sky130_fd_sc_hd__xor2_1", length_um = 400, slew_ns = 0.4},
]
