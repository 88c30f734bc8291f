* current source into a capacitor-only node, no DC path to ground
i1 0 a 1m
c1 a 0 1p
.end
