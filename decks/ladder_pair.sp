* mextalk ladder: a victim line and its aggressor lines of right-L blocks between linear drivers and receiver loads
.param r_per_um=${r_per_um} c_per_um=${c_per_um} cm_per_um=${cm_per_um} length=${length}
.param rs_aggressor=${rs} cs_aggressor=${cs} cl_aggressor=${cl}
.param rs_victim=${rs} cs_victim=${cs} cl_victim=${cl}

* Aggressor line k couples to the victim through couple_k and moves its source through
* drive_k: 1 for the lines a run takes, 0 for the others.
.param ${factors}

* Each source holds `before` until `start`, then moves to `after` as a ${shape} of duration tc;
* `end` lies at or past the end of the run.
.param before_aggressor=0 after_aggressor=0 start_aggressor=${start} tc_aggressor=${tc}
.param before_victim=0 after_victim=0 start_victim=${start} tc_victim=${tc}
.param end=${end}

* Where the victim's crossing is measured; no element reads these two.
.param threshold_victim=0 rising_victim=1

.option reltol=1e-6 trtol=1

${ladders}

.tran ${step} ${end} 0 ${step}
.end
