* mextalk stage board: ${cell} split at ${internal}, its internal node and output held by sources of their own
${setup}

* the cell again, with its internal node as its last port
${split}

* Gear integration, as on the current board: a node forced past a rail forward-biases a junction.
.option reltol=${reltol} method=gear

vpwr vpwr 0 {vdd}

${sources}

${holders}

.tran 1p 1n
.end
