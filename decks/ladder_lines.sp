* mextalk ladder: ${count} coupled lines of right-L blocks, each between its own linear driver and receiver load
* Line k has r_per_um_k and a ground c_per_um_k; lines i and j couple through cm_per_um_i_j,
* and only the pairs the case list gives have a coupling.
.param ${wires}
.param ${couplings}
.param length=${length}

* Each line's driver is its source behind rs_k, with cs_k at its output; cl_k is its receiver.
.param ${ends}

* Each source holds before_k until start_k, then moves to after_k as a ${shape} of duration
* tc_k; `end` lies at or past the end of the run.
.param ${sources}
.param end=${end}

* The line whose receiver is measured; no element reads it.
.param watch=0

.option reltol=1e-6 trtol=1

${ladders}

.tran ${step} ${end} 0 ${step}
.end
