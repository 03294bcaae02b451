* no operating point: v/1k + 1m (v^2 + 1) = 0 has no real root
b1 a 0 i=1e-3*(v(a)*v(a)+1)
r1 a 0 1k
.op
.end
