* edgeaccess sense stage: ${macro} port ${port} column ${column}, row ${first} then row ${second}, data ${data} after ${history} data, ${corner}
${header}
.param supply=${supply}
${cells}
.option klu
.param cload=${cload} tdelay=${tdelay}
.param twl=${wl_ramp} ten=${en_ramp}
.param thistory=${history_end} tread=${read_start} treset=${reset_start}

* supplies and the idle port, whose bitlines stay precharged
vvdd vdd 0 {supply}
vidle_wl idle_wl 0 0

* precharge (active low), wordlines and sense enable; tdelay is wordline 50% to sense enable 50%
vpen pen 0 pwl(0 0 0.2n 0 {0.2n+twl} {supply} {thistory} {supply} {thistory+twl} 0 {tread-0.1n} 0
+ {tread-0.1n+twl} {supply} {treset} {supply} {treset+twl} 0)
vwla wla 0 pwl(0 0 0.3n 0 {0.3n+twl} {supply} {thistory} {supply} {thistory+twl} 0)
vwlb wlb 0 pwl(0 0 {tread} 0 {tread+twl} {supply} {treset} {supply} {treset+twl} 0)
ven en 0 pwl(0 0 {0.3n+twl/2+1.4n-ten/2} 0 {0.3n+twl/2+1.4n+ten/2} {supply} {thistory} {supply} {thistory+ten} 0
+ {tread+twl/2+tdelay-ten/2} 0 {tread+twl/2+tdelay+ten/2} {supply} {treset} {supply} {treset+ten} 0)
vsel sel 0 {supply}

${instances}
cload dout 0 {cload}

* stored data
${initial}

.save ${saves}
