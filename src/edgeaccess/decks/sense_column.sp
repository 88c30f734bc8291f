* edgeaccess sense stage: ${macro} port ${port} column ${column}, row ${first} then row ${second}, data ${data}, ${corner}
${header}
.param supply=${supply}
${cells}
.option klu
.param cload=${cload} tdelay=${tdelay}
.param twl=${wl_ramp} ten=${en_ramp}

* supplies and the idle port, whose bitlines stay precharged
vvdd vdd 0 {supply}
vidle_wl idle_wl 0 0

* precharge (active low), wordlines and sense enable; tdelay is wordline 50% to sense enable 50%
vpen pen 0 pwl(0 0 0.2n 0 {0.2n+twl} {supply} 2.6n {supply} {2.6n+twl} 0 3.8n 0 {3.8n+twl} {supply} 6.2n {supply} {6.2n+twl} 0)
vwla wla 0 pwl(0 0 0.3n 0 {0.3n+twl} {supply} 2.6n {supply} {2.6n+twl} 0)
vwlb wlb 0 pwl(0 0 3.9n 0 {3.9n+twl} {supply} 6.2n {supply} {6.2n+twl} 0)
ven en 0 pwl(0 0 {0.3n+twl/2+1.4n-ten/2} 0 {0.3n+twl/2+1.4n+ten/2} {supply} 2.6n {supply} {2.6n+ten} 0
+ {3.9n+twl/2+tdelay-ten/2} 0 {3.9n+twl/2+tdelay+ten/2} {supply} 6.2n {supply} {6.2n+ten} 0)
vsel sel 0 {supply}

${instances}
cload dout 0 {cload}

* stored data
${initial}

.save ${saves}
