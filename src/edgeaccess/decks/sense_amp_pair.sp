* edgeaccess sense amplifier of the stage deck beside the kit's own: ${macro}, port ${port}, dV ${dv} V, ${corner}
${header}
.param supply=${supply}
${cells}
.param cload=${cload}

* supplies, bitlines and sense enable, shared by both amplifiers; br falls at 1 V/ns from ${fall} s
vvdd vdd 0 {supply}
vbl bl 0 {supply}
vbr br 0 pwl(0 {supply} ${fall} {supply} ${floor_time} 0)
ven en 0 pwl(0 0 ${en_start} 0 ${en_stop} {supply})

xstage bl br dout_stage en vdd 0 stage_sense_amp
xkit bl br dout_kit en vdd 0 sky130_fd_bd_sram__openram_sense_amp
cstage dout_stage 0 {cload}
ckit dout_kit 0 {cload}

.save v(en) v(dout_stage) v(dout_kit) v(xstage.dint) v(xstage.dint_bar) v(xkit.dint) v(xkit.dint_bar)
