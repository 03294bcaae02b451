# Unseen points of the drivers stage, in the kit's units (ns and pF). No slew and no load
# here may lie on a cell's fit grid; the stage refuses the list if one does.
slews = [0.04, 0.2]

[loads]
sky130_fd_sc_hd__inv_2 = [0.0007, 0.0018, 0.0033, 0.0052, 0.0105, 0.022, 0.045, 0.09, 0.16, 0.28]
sky130_fd_sc_hd__buf_8 = [0.0007, 0.0016, 0.0032, 0.0075, 0.018, 0.035, 0.07, 0.19, 0.85, 3.0]
sky130_fd_sc_hd__nand3_1 = [0.0007, 0.0018, 0.0042, 0.0065, 0.0115, 0.018, 0.03, 0.045, 0.09, 0.13]
sky130_fd_sc_hd__a21oi_1 = [0.0007, 0.0018, 0.0033, 0.0052, 0.0105, 0.022, 0.03, 0.045, 0.06, 0.07]
sky130_fd_sc_hd__mux2_1 = [0.0007, 0.0018, 0.0042, 0.0065, 0.0115, 0.018, 0.03, 0.045, 0.09, 0.15]
sky130_fd_sc_hd__xor2_1 = [0.0007, 0.0018, 0.0033, 0.0052, 0.0105, 0.022, 0.03, 0.045, 0.06, 0.07]
sky130_fd_sc_hd__nand2_1 = [0.0007, 0.0018, 0.0042, 0.0065, 0.0115, 0.018, 0.03, 0.045, 0.09, 0.15]
