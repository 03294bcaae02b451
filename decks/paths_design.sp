* mextalk paths board: the mapped design ${design} at transistor level, each driven net with its wire
${setup}

* As the cells board: a tight truncation error in place of a fine step ceiling
.option reltol=${reltol} trtol=${trtol}

vpwr vpwr 0 {vdd}

* One source per input bit; a run sets each by `alter`, held or ramped.
${sources}

* The mapped cells
${instances}

* Each net a cell drives carries its wire as one lumped capacitance to ground; a run sets
* each by `alter`.
${wires}

.tran ${step} ${stop} 0 ${step}
.end
