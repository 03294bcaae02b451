* mextalk dcalc board: each bit's driver cell at transistor level driving its wire model into the macro pin
${setup}

* As the cells board: a tight truncation error in place of a fine step ceiling
.option reltol=${reltol} trtol=${trtol}

vpwr vpwr 0 {vdd}

* Each bit has its own ramp on the switching input, set by `alter`, its side inputs at the
* rails, its wire as pi sections with the quiet neighbours' couplings to ground, and the macro
* pin's capacitance at the far end, set by `alter` for the edge.
${bits}

.tran ${step} ${stop} 0 ${step}
.end
