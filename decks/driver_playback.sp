* mextalk driver playback: a fitted linear driver, exponential source behind Rs with Cs, into a lumped load
.param vdd=${vdd} rs=${rs} cs=${cs} load=${load}

* The source starts at td after the input's threshold crossing at t_input, and moves from
* v_start to v_end with the time constant tc.
.param t_input=${t_input} start=${start} tc=${tc}

.option reltol=1e-6 trtol=1

v_source source 0 exp(${v_start} ${v_end} {start} {tc} ${stop} {tc})
r_source source out {rs}
c_driver out 0 {cs}
c_load out 0 {load}

.tran ${step} ${stop} 0 ${step}
.end
