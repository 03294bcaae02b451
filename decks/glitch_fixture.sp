* ${aggressor} beside ${victim}, each line ending in ${receiver}
${sources}
x_${tag}_aggressor ${aggressor_ports} ${aggressor}
x_${tag}_victim ${victim_ports} ${victim}
x_${tag}_aggressor_receiver ${aggressor_receiver_ports} ${receiver}
x_${tag}_victim_receiver ${victim_receiver_ports} ${receiver}
${ladders}
