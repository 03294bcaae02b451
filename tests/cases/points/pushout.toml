# Push-out bench points: each setting is a victim cell beside an aggressor cell on lines of one
# length, at one input slew, and runs with the victim rising and falling against one to four
# aggressors, 112 points in all, then the part points. Each cell is the victim in two settings
# and the aggressor in two; every length meets every slew. The first setting holds the case of
# design review finding SR-1, inv_2 falling on 150 um beside four buf_8 rising.
#
# The settings take each cell's slowest victim arc and fastest aggressor arc alone, which left
# 26 of the drivers record's 44 arcs at no point as the victim's arc and 29 as the aggressors'
# arc. Each part point below names one of each, with opposite edges and from different cells,
# paired so that the fewest points cover both: 29, where three take inv_2 falling, already
# covered, as the victim. The aggressors hold the state their arc starts from. All part points
# take 700 um, 0.2 ns and one aggressor: the glitch bench takes 39 of these arcs at 0.2 ns, so
# their current tables serve both benches, and each part point's fixture carries one aggressor
# line. The bench fails and names any arc that is not the victim's arc at one point and the
# aggressors' arc at another.

receiver = "sky130_fd_sc_hd__inv_2"
victim_edges = ["rise", "fall"]
aggressor_counts = [1, 2, 3, 4]

# The cells and output edges whose two-stage arcs the answer takes as two stages: those for
# which the probe list (pushout_probe.toml) gave the lower worst error as two stages
# (doc/pushout.rst, Two-stage drivers).
two_stage = [{ cell = "sky130_fd_sc_hd__mux2_1", edge = "fall" }]

settings = [
    {victim = "sky130_fd_sc_hd__inv_2", aggressor = "sky130_fd_sc_hd__buf_8", length_um = 150, slew_ns = 0.04},
    {victim = "sky130_fd_sc_hd__buf_8", aggressor = "sky130_fd_sc_hd__nand3_1", length_um = 700, slew_ns = 0.2},
    {victim = "sky130_fd_sc_hd__nand3_1", aggressor = "sky130_fd_sc_hd__a21oi_1", length_um = 1500, slew_ns = 0.7},
    {victim = "sky130_fd_sc_hd__a21oi_1", aggressor = "sky130_fd_sc_hd__mux2_1", length_um = 150, slew_ns = 0.2},
    {victim = "sky130_fd_sc_hd__mux2_1", aggressor = "sky130_fd_sc_hd__xor2_1", length_um = 700, slew_ns = 0.7},
    {victim = "sky130_fd_sc_hd__xor2_1", aggressor = "sky130_fd_sc_hd__nand2_1", length_um = 1500, slew_ns = 0.04},
    {victim = "sky130_fd_sc_hd__nand2_1", aggressor = "sky130_fd_sc_hd__inv_2", length_um = 150, slew_ns = 0.7},
    {victim = "sky130_fd_sc_hd__inv_2", aggressor = "sky130_fd_sc_hd__a21oi_1", length_um = 700, slew_ns = 0.04},
    {victim = "sky130_fd_sc_hd__buf_8", aggressor = "sky130_fd_sc_hd__mux2_1", length_um = 1500, slew_ns = 0.2},
    {victim = "sky130_fd_sc_hd__nand3_1", aggressor = "sky130_fd_sc_hd__xor2_1", length_um = 700, slew_ns = 0.2},
    {victim = "sky130_fd_sc_hd__a21oi_1", aggressor = "sky130_fd_sc_hd__nand2_1", length_um = 1500, slew_ns = 0.7},
    {victim = "sky130_fd_sc_hd__mux2_1", aggressor = "sky130_fd_sc_hd__inv_2", length_um = 150, slew_ns = 0.04},
    {victim = "sky130_fd_sc_hd__xor2_1", aggressor = "sky130_fd_sc_hd__buf_8", length_um = 700, slew_ns = 0.7},
    {victim = "sky130_fd_sc_hd__nand2_1", aggressor = "sky130_fd_sc_hd__nand3_1", length_um = 1500, slew_ns = 0.2},
]

parts = [
    { victim_arc = "sky130_fd_sc_hd__inv_2/A-Y_fall", aggressor_arc = "sky130_fd_sc_hd__xor2_1/A-X_rise_when_B", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__inv_2/A-Y_fall", aggressor_arc = "sky130_fd_sc_hd__xor2_1/B-X_rise_when_A", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__inv_2/A-Y_fall", aggressor_arc = "sky130_fd_sc_hd__nand2_1/B-Y_rise_when_A", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__nand3_1/A-Y_rise_when_B&C", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__nand3_1/C-Y_fall_when_A&B", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1", aggressor_arc = "sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1", aggressor_arc = "sky130_fd_sc_hd__mux2_1/S-X_rise_when_A0&!A1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&!A2", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A1-X_fall_when_A0&S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&!A2", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2", aggressor_arc = "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_!A1&!S", aggressor_arc = "sky130_fd_sc_hd__xor2_1/B-X_fall_when_A", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_!A1&!S", aggressor_arc = "sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A0-X_rise_when_A1&!S", aggressor_arc = "sky130_fd_sc_hd__xor2_1/A-X_fall_when_B", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A0-X_fall_when_A1&!S", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_A1&!A2", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_!A0&S", aggressor_arc = "sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A1-X_fall_when_!A0&S", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_rise_when_!A1&A2", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/A1-X_rise_when_A0&S", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_A1&!A2", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/S-X_rise_when_!A0&A1", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/B1-Y_fall_when_!A1&A2", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__mux2_1/S-X_fall_when_!A0&A1", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/A2-Y_rise_when_A1&!B1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__xor2_1/A-X_rise_when_!B", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/A2-Y_fall_when_A1&!B1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__xor2_1/A-X_fall_when_!B", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/A1-Y_rise_when_A2&!B1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__xor2_1/B-X_rise_when_!A", aggressor_arc = "sky130_fd_sc_hd__a21oi_1/A1-Y_fall_when_A2&!B1", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__xor2_1/B-X_fall_when_!A", aggressor_arc = "sky130_fd_sc_hd__nand3_1/C-Y_rise_when_A&B", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__xor2_1/B-X_rise_when_A", aggressor_arc = "sky130_fd_sc_hd__nand3_1/B-Y_fall_when_A&C", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__nand2_1/A-Y_rise_when_B", aggressor_arc = "sky130_fd_sc_hd__nand3_1/A-Y_fall_when_B&C", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__nand2_1/B-Y_fall_when_A", aggressor_arc = "sky130_fd_sc_hd__nand3_1/B-Y_rise_when_A&C", length_um = 700, slew_ns = 0.2, aggressors = 1 },
]
