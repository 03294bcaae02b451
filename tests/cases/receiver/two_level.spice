* A made-up two-level macro: the pin reaches an inverter through a level that only passes it on
.SUBCKT chip a spare y vdd vss
*.PININFO a:I spare:I y:O vdd:B vss:B
Xwrap a spare y VDD VSS wrap
.ENDS chip

.SUBCKT wrap in unused out vdd gnd
*.PININFO in:I unused:I out:O vdd:B gnd:B
Xinv IN OUT
+ vdd gnd inv
.ENDS wrap

.subckt inv A Z vdd gnd
X1 Z A gnd gnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1
X2 Z A vdd vdd sky130_fd_pr__pfet_01v8
+ W=1 L=0.15 m=1
.ends
