* ${victim} against ${aggressor} on ${length} um lines, each ending in ${receiver}
* Aggressor line k is coupled to the victim while couple_${tag}_k is 1; the first always is.
* threshold_${tag} and rising_${tag} say where the victim's crossing is measured; no element reads them.
.param length_${tag}=${length} couple_${tag}_1=1 couple_${tag}_2=1 couple_${tag}_3=1 couple_${tag}_4=1
.param threshold_${tag}=0 rising_${tag}=1
${sources}
x_${tag}_victim ${victim_ports} ${victim}
x_${tag}_victim_receiver ${victim_receiver_ports} ${receiver}
${aggressors}
${ladders}
