* edgeaccess three-state pin capacitance: ${cell} ${pin} with ${levels}, ramp ${ramp}, ${corner}
${header}
.param supply=${supply}

* supplies and held inputs
vvdd vdd 0 {supply}
${held}

* pin under test, 0 to supply and back
${stimulus}

xdut ${connections} ${cell}

${subckt}
.end
