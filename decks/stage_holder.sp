* stage holder ${index}: each node at its from_ level until ramp_start, then a ramp to its to_ level by ramp_end
.param internal_from_${index}=${internal} internal_to_${index}=${internal} output_from_${index}=${output} output_to_${index}=${output}
x_stage_${index} ${ports} ${cell}
v_internal_${index} internal_${index} 0 pwl(0 {internal_from_${index}} {ramp_start} {internal_from_${index}} {ramp_end} {internal_to_${index}})
v_output_${index} output_${index} 0 pwl(0 {output_from_${index}} {ramp_start} {output_from_${index}} {ramp_end} {output_to_${index}})
