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
