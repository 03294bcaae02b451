* mextalk receiver board: the first stage of each input pin of ${macro} at corner ${corner}
.lib "${models}" ${process}

* the leaf subcircuits the pins reach, as the macro's netlist gives them
${netlist}

.temp ${temp}
.param vdd=${vdd}
.param t_rise=${t_rise} t_fall=${t_fall} ramp=${ramp}
.option reltol=${reltol} trtol=${trtol}

vpwr vpwr 0 {vdd}

* Every pin follows this one source: the ramp up and back in the transient, the sweep at DC
v_drive drive 0 pwl(0 0 {t_rise} 0 {t_rise + ramp} {vdd} {t_fall} {vdd} {t_fall + ramp} 0)

${fixtures}

.tran ${step} ${stop} 0 ${step}
.end
