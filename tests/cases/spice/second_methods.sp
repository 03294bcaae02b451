* mextalk second methods: holding resistance by a small current, holding current into a resistive load, pin capacitance by a constant charging current
.lib "${models}" ${process}

${netlist}

.temp ${temp}
.param vdd=${vdd} probe_gain=1m load_resistance=${load_resistance} charge_current=${charge_current}
.option reltol=1e-6

vpwr vpwr 0 {vdd}
vprobe probe 0 0

* held outputs, each fed probe_gain times v(probe) into its output
${probes}

* held outputs, each loaded by a resistor to the other rail
${loads}

* inputs charged from 0 V by a constant current after 1 ns, outputs open
${charges}

.tran 10p ${stop}
.end
