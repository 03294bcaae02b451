* A made-up macro that gives its inverter three nodes for four ports
.SUBCKT chip a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
Xinv a y vdd inv
.ENDS chip

.subckt inv A Z vdd gnd
X1 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
X2 Z A vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
