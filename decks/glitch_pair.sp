* mextalk glitch board: kit cells drive coupled met2 ladders into receiver cells, one aggressor and one quiet victim per pair
${setup}

.param r_per_um=${r_per_um} c_per_um=${c_per_um} cm_per_um=${cm_per_um} length=${length}

* Every switching input ramps from ramp_start to ramp_end; a held input has before = after.
.param ramp_start=${ramp_start} ramp_end=${ramp_end}

.option reltol=${reltol} trtol=1

vpwr vpwr 0 {vdd}

${fixtures}

.tran ${step} ${end} 0 ${step}
.end
