# Ladder bench cases: the closed form against ngspice ladders of 20 and 200 right-L blocks,
# with the same linear drivers on both. Each cell is the aggressor once and the victim once,
# in every aggressor edge and victim level, at three lengths. inv_2 rising beside buf_8 held
# low at 1500 um is the weak aggressor against a strong victim of design review finding DR-10.
# A case whose victim leaves its level against the aggressor's edge also runs the victim's delay.
#
# The cases that give `aggressors` put N = 2 or 4 aggressor lines beside the victim, all with
# the same driver and edge (design review finding DR-3). For each N both cells are the
# aggressor at every length, in two pairs of edge and level, one of which runs the victim's
# delay; N = 4 takes the two pairs that N = 2 leaves out.

receiver = "sky130_fd_sc_hd__inv_2"
slew_ns = 0.1

cases = [
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 150},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 700},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 1500},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 150, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 700, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 1500, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 150, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 700, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "low", length_um = 1500, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 150, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 700, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "high", length_um = 1500, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 150, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 700, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "high", length_um = 1500, aggressors = 2},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 150, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 700, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "fall", victim_holds = "high", length_um = 1500, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 150, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 700, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "high", length_um = 1500, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 150, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 700, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "rise", victim_holds = "low", length_um = 1500, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 150, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 700, aggressors = 4},
    {aggressor = "sky130_fd_sc_hd__buf_8", victim = "sky130_fd_sc_hd__inv_2", aggressor_edge = "fall", victim_holds = "low", length_um = 1500, aggressors = 4},
]

# Lines cases: five lines side by side, each with its own linear driver and receiver, against
# a ladder of 200 right-L blocks per line, for the lines' closed form at n going to infinity.
# Each case holds the watched line and some of the others, and switches the rest with unlike
# drivers. A state is rise or fall for a switching line, low or high for a held one.
#
# The matrix is the met2 bus of `mextalk wires` (build/wires/met2.json, bus matrix): Magic's
# r and ground c of w0 to w4 and its adjacent couplings. Magic gives no second-neighbour
# coupling, so w0:w2, w1:w3 and w2:w4 come from the same record's field solve of the bus
# (bus field, matrix cm_per_um); the field solve's third and fourth neighbours are left out.
# Every value is rounded to seven digits. The wires stage leaves the bus out, since Magic's
# inner ground c and its missing second neighbours lie past the field solve's limit; that does
# not matter here, because both paths take the same numbers and the cases check the form.

[lines]
r_per_um = {w0 = 0.8933333, w1 = 0.8933333, w2 = 0.8933333, w3 = 0.8933333, w4 = 0.8933333}
c_per_um = {w0 = 4.138693e-17, w1 = 4.803844e-18, w2 = 4.803844e-18, w3 = 4.803844e-18, w4 = 4.138693e-17}
cm_per_um = {"w0:w1" = 1.136404e-16, "w1:w2" = 1.136404e-16, "w2:w3" = 1.136404e-16, "w3:w4" = 1.136404e-16, "w0:w2" = 1.048477e-17, "w1:w3" = 7.480758e-18, "w2:w4" = 1.048477e-17}

cases = [
    {length_um = 150, watch = "w2", cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_2"], states = ["rise", "rise", "low", "low", "rise"]},
    {length_um = 150, watch = "w3", cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_8"], states = ["low", "fall", "fall", "high", "fall"]},
    {length_um = 700, watch = "w2", cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"], states = ["rise", "low", "low", "low", "rise"]},
    {length_um = 700, watch = "w1", cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"], states = ["fall", "high", "fall", "fall", "high"]},
    {length_um = 700, watch = "w2", cells = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__inv_2"], states = ["fall", "rise", "high", "rise", "fall"]},
    {length_um = 1500, watch = "w2", cells = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"], states = ["rise", "rise", "low", "rise", "rise"]},
    {length_um = 1500, watch = "w0", cells = ["sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_2"], states = ["high", "fall", "fall", "low", "rise"]},
    {length_um = 1500, watch = "w2", cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__a21oi_1"], states = ["fall", "fall", "high", "high", "fall"]},
]
