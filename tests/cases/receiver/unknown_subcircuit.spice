* A made-up macro that places a subcircuit the file does not define
.SUBCKT chip a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
Xbuf a y vdd vss buffer
.ENDS chip
