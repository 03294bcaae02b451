* mextalk under-etch board: kit cells drive coupled met2 ladders with an under-etch defect at the driver end, the middle and the receiver end
${setup}

.param r_per_um=${r_per_um} c_per_um=${c_per_um} cm_per_um=${cm_per_um} gm_per_um=${gm_per_um} length=${length}

* Every switching input ramps from ramp_start to ramp_end; a held input has before = after.
.param ramp_start=${ramp_start} ramp_end=${ramp_end}

.option reltol=${reltol} trtol=1

vpwr vpwr 0 {vdd}

${fixtures}

.tran ${step} ${end} 0 ${step}
.end
