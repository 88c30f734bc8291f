* RC step response, R = 1k and C = 1p, so tau = 1 ns
v1 in 0 pulse(0 1 0 1f 1f 1 2)
r1 in out 1k
c1 out 0 1p
.end
