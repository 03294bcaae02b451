* an RC charged by a 1 V step through 1 kohm
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 20n
.end
