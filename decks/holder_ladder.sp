* mextalk holder ladder: a linear aggressor driver beside a victim held by its tabulated holding curve
.param r_per_um=${r_per_um} c_per_um=${c_per_um} cm_per_um=${cm_per_um} length=${length}

* The aggressor's source holds `before` until `start`, then moves to `after` with the time
* constant tc; `end` puts its return past the end of the run.
v_aggressor source_a 0 exp(${before} ${after} ${start} ${tc} ${end} ${tc})
r_source_a source_a a_0 ${rs}
c_driver_a a_0 0 ${cs_aggressor}

* The holder puts the curve's current out of its pin into the victim's driver end.
b_hold 0 v_0 i=pwl(v(v_0),
${table})
c_driver_v v_0 0 ${cs_victim}

${ladders}

c_receiver_a a_${blocks} 0 ${cl}
c_receiver_v v_${blocks} 0 ${cl}

.option reltol=1e-6 trtol=1

.tran ${step} ${end} 0 ${step}
.end
