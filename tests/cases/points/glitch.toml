# Glitch bench points: every combination of the pairs, aggressor edges, victim levels, lengths
# and aggressor input slews below, 396 points, then the part points. Each configured cell must
# be the aggressor in one pair and the victim in one, or the bench refuses the list: the five
# gates after inv_2 and buf_8 drive each other round a cycle, buf_8 drives a21oi_1 (the weakest
# holder, held high) and xor2_1 drives inv_2. A 0.7 ns input gives the cell's output edge a
# shape of its own. No slew lies on a fit grid; the bench refuses the list if one does.
#
# The combinations take each cell's fastest arc and weakest holding state alone, which left 23
# arcs and 21 holding states at no point in the CI run of 8b0c16a. Each part point below names
# one of them, the arc as the aggressor beside a cell of a pair above that it already drives,
# and the state as that pair's victim; an arc or state already taken fills the other side. The
# pair buf_8 into nand3_1 is new: nand3_1 held high with every input low is one of the six
# states that start no arc (design review R2-3). All part points take 700 um and 0.2 ns, so
# that they add the fewest runs of the whole board. The bench fails and names any part that
# takes no point. `make full` takes every pair of the configured cells instead.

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

parts = [
    { arc = "sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C", state = "sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&!A2&B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C", state = "sky130_fd_sc_hd__a21oi_1/Y_high_when_!A1&!A2&!B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B", state = "sky130_fd_sc_hd__a21oi_1/Y_low_when_!A1&A2&B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_rise", state = "sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&!A2&B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__a21oi_1/Y_low_when_A1&A2&B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_rise", state = "sky130_fd_sc_hd__a21oi_1/Y_high_when_A1&!A2&!B1", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1", state = "sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&!S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1", state = "sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&!S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1", state = "sky130_fd_sc_hd__mux2_1/X_low_when_!A0&!A1&S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1", state = "sky130_fd_sc_hd__mux2_1/X_high_when_A0&A1&S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2", state = "sky130_fd_sc_hd__mux2_1/X_low_when_A0&!A1&S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2", state = "sky130_fd_sc_hd__mux2_1/X_high_when_!A0&A1&S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2", state = "sky130_fd_sc_hd__mux2_1/X_low_when_!A0&A1&!S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2", state = "sky130_fd_sc_hd__mux2_1/X_high_when_A0&!A1&!S", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S", state = "sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S", state = "sky130_fd_sc_hd__xor2_1/X_high_when_!A&B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S", state = "sky130_fd_sc_hd__xor2_1/X_low_when_A&B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S", state = "sky130_fd_sc_hd__xor2_1/X_high_when_A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S", state = "sky130_fd_sc_hd__xor2_1/X_low_when_!A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S", state = "sky130_fd_sc_hd__xor2_1/X_high_when_!A&B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1", state = "sky130_fd_sc_hd__xor2_1/X_low_when_A&B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1", state = "sky130_fd_sc_hd__xor2_1/X_high_when_A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B", state = "sky130_fd_sc_hd__nand2_1/Y_high_when_!A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B", state = "sky130_fd_sc_hd__nand2_1/Y_high_when_A&!B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__xor2_1/A-X_rise_when_B", state = "sky130_fd_sc_hd__nand2_1/Y_low_when_A&B", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_A&B&!C", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&C", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__nand2_1/A-Y_fall_when_B", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_!A&B&!C", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_!A&!B&!C", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_rise", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&!C", length_um = 700, slew_ns = 0.2 },
    { arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__nand3_1/Y_high_when_A&!B&C", length_um = 700, slew_ns = 0.2 },
]
