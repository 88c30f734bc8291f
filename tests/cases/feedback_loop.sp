* behavioural inverter driving its own input with no delay, no stable point
b1 a 0 v = v(a) > 0.5 ? 0 : 1
r1 a 0 1k
.end
