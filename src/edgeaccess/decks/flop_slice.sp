* edgeaccess flop slice: ${macro}, port ${port}, ${case}, ${corner}
${header}
.param supply=${supply}
${cells}
.option klu

* supplies
vvdd vccd1 0 {supply}
vvss vssd1 0 0

* clock and inputs of port ${port}
${stimulus}

xmacro ${ports} ${top}

.save ${saves}
