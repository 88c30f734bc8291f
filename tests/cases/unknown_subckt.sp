* instance of a subcircuit that is never defined
v1 in 0 1
r1 in out 1k
x1 out 0 nokit_cell
.end
