# OpenRCX on the wires stage's DEF, the second source of the met2 figures.

read_lef $::env(WIRES_TECH_LEF)
read_def $::env(WIRES_DEF)
define_process_corner -ext_model_index 0 X

# RCX grounds couplings below 0.1 fF by default; a threshold of 0 keeps every one.
extract_parasitics -ext_model_file $::env(WIRES_RCX_RULES) -coupling_threshold 0
write_spef $::env(WIRES_SPEF)
