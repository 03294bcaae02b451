* mextalk push-out board: kit cells drive a victim line and up to four aggressor lines, each aggressor coupled to the victim alone
${setup}

.param r_per_um=${r_per_um} c_per_um=${c_per_um} cm_per_um=${cm_per_um}

.option reltol=${reltol} trtol=1

vpwr vpwr 0 {vdd}

${fixtures}

.tran ${step} ${end} 0 ${step}
.end
