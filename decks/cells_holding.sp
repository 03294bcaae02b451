* mextalk cells holding board: kit cells holding each output level while the output is swept at corner ${corner}
.lib "${models}" ${process}

* the kit's own netlist of the cells on the board
${netlist}

.temp ${temp}
.param vdd=${vdd}
.option reltol=${reltol}

vpwr vpwr 0 {vdd}
vsweep sweep 0 0

${fixtures}

.dc vsweep ${low} ${high} ${step}
.end
