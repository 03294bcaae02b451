* mextalk receiver pin: one input pin of the macro on the leaf instances it reaches
e_${tag} in_${tag} 0 drive 0 1
${holds}
${instances}
