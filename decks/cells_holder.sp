* mextalk cells holder: a kit cell holding its output level while the output is forced to the sweep voltage
x_${tag} ${ports} ${cell}
e_${tag} force_${tag} 0 sweep 0 1
v_${tag} force_${tag} out_${tag} 0
