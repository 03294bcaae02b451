* mextalk timestep check: one inv_2 edge each way, at the cells board's tolerances
.lib "${models}" ${process}

${netlist}

.temp ${temp}
.param vdd=${vdd}
.option reltol=${reltol} trtol=${trtol}

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 1n 0 {1n + ${ramp}} {vdd} 2n {vdd} {2n + ${ramp}} 0)
x1 in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_2
c1 out 0 ${load}

.tran ${step} 3n 0 ${step}
.end
