* mextalk driver playback: a fitted linear driver, a ${shape} source behind Rs with Cs, into a lumped load
.param vdd=${vdd} rs=${rs} cs=${cs} load=${load}

* The source starts at td after the input's threshold crossing at t_input, and moves from
* v_start to v_end in its duration tc.
.param t_input=${t_input} start=${start} tc=${tc}
.param v_start=${v_start} v_end=${v_end} stop=${stop}

.option reltol=1e-6 trtol=1

${source}
r_source source out {rs}
c_driver out 0 {cs}
c_load out 0 {load}

.tran ${step} ${stop} 0 ${step}
.end
