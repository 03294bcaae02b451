# Push-out bench points: each setting is a victim cell beside an aggressor cell on lines of one
# length, at one input slew, and runs with the victim rising and falling against one to four
# aggressors, 112 points in all. Each cell is the victim in two settings and the aggressor in
# two; every length meets every slew. The first setting holds the case of design review
# finding SR-1, inv_2 falling on 150 um beside four buf_8 rising.

receiver = "sky130_fd_sc_hd__inv_2"
victim_edges = ["rise", "fall"]
aggressor_counts = [1, 2, 3, 4]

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
