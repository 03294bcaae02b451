* mextalk cells timing board: sensitised arcs of kit cells at corner ${corner}
.lib "${models}" ${process}

* the kit's own netlist of the cells on the board
${netlist}

.temp ${temp}
.param vdd=${vdd}
.param t_rise=${t_rise} t_fall=${t_fall}

* A step ceiling alone leaves ngspice stepping at the ceiling through a 5 ps edge, so we
* hold the local truncation error tight instead (the cells stage in doc/method.rst).
.option reltol=${reltol} trtol=${trtol}

vpwr vpwr 0 {vdd}

${fixtures}

.tran ${step} ${stop} 0 ${step}
.end
