* kit nfet discharging a 10 fF load through a 10k pull-up
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param wn=1
vdd vdd 0 1.8
vg g 0 pulse(0 1.8 100p 20p 20p 1n 2n)
rl vdd d 10k
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
cl d 0 10f
.end
