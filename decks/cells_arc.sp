* mextalk cells arc: one sensitised arc of a kit cell, a straight ramp in and out, into a lumped load
.param slew_${tag}=${slew} load_${tag}=${load}
v_${tag} in_${tag} 0 pwl(0 0 {t_rise} 0 {t_rise + slew_${tag}*${rise_ramp}} {vdd} {t_fall} {vdd} {t_fall + slew_${tag}*${fall_ramp}} 0)
x_${tag} ${ports} ${cell}
c_${tag} out_${tag} 0 {load_${tag}}
