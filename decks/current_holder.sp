* holder ${index}: the output at from_${index} until ramp_start, then a ramp to to_${index} by ramp_end
.param from_${index}=${level} to_${index}=${level}
x_holder_${index} ${ports} ${cell}
v_hold_${index} out_${index} 0 pwl(0 {from_${index}} {ramp_start} {from_${index}} {ramp_end} {to_${index}})
