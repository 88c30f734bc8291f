* edgeaccess ${kind} deck: ${macro}${extent}, port ${port} reads ${first} then ${second}, bit ${bit}, after ${history} data, ${corner}
${header}
.param supply=${supply}
${cells}
.option klu
.param cload=${cload}
.param tslew=${slew}

* supplies
vvdd vccd1 0 {supply}
vvss vssd1 0 0

* port ${port} clock and controls
${stimulus}

xmacro ${ports} ${top}
${loads}
${early}

* stored data
${initial}

.save ${saves}
