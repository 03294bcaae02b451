* mextalk hand-off board: each pin's neighbourhood of up to five met2 lines, every line driven by its own kit cell into the pin's capacitance
${setup}

* Each fixture's lines are ladders of right-L blocks with their own per-um r and ground c,
* coupled block by block wherever the bus matrix couples two lines. Every input ramps from
* before_NODE to after_NODE between start_NODE and end_NODE; a held input has before = after.
.option reltol=${reltol} trtol=1

vpwr vpwr 0 {vdd}

${fixtures}

.tran ${step} ${end} 0 ${step}
.end
