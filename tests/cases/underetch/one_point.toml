# One point of the thesis's defect for the tests: inv_2 rising beside inv_2 held low at
# 0.2 ns, which under the bridge settles at its DC offset without turning back.

receiver = "sky130_fd_sc_hd__inv_2"
blocks = 20
coupling = [2.5, 4, 7, 6, 4.5, 2]
conductance = [125, 200, 1000, 333.3, 142.8, 100]
gm_per_um = 0.5e-7
length_um = 200
positions = {near = 1, middle = 8, far = 15}
pairs = [["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2"]]
aggressor_edges = ["rise"]
victim_holds = ["low"]
slews_ns = [0.2]
