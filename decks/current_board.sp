* mextalk current board: ${cell} with its output held at each level by a source of its own
${setup}

* Gear integration: with the output forced well past a rail, the trapezoidal rule stalls
* on a forward-biased junction.
.option reltol=${reltol} method=gear

vpwr vpwr 0 {vdd}

${sources}

${holders}

.tran 1p 1n
.end
