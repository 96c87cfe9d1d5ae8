.subckt pll_ring nfix pfix ntail ptail run p0 p1 p2 vdd vss
xsense sense ntail vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=0.5 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 ; replica of a tuning footer finger
xsense_fixed sense_fixed nfix vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=0.5 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 ; replica of a fixed footer finger
vsense held sense 0
vsense_fixed held sense_fixed 0
bheld held vss v = 0.5*v(vdd,vss)
* 14 fixed and 6 tuning fingers against the 20.4 of the stand-in's first tail
bstage tail vss v = 5.5*(14*i(vsense_fixed) + 6*i(vsense))/20.4

* three starved stages, the first gated by run
b0 vss p0 i = v(tail)*stage(min(v(p2,vss), v(run,vss)), v(p0,vss), v(vdd,vss))
b1 vss p1 i = v(tail)*stage(v(p0,vss), v(p1,vss), v(vdd,vss))
b2 vss p2 i = v(tail)*stage(v(p1,vss), v(p2,vss), v(vdd,vss))
c0 p0 vss 35f
c1 p1 vss 35f
c2 p2 vss 35f
r0 p0 vss 10meg
r1 p1 vss 10meg
r2 p2 vss 10meg
rpt ptail vdd 1g
rpf pfix vdd 1g
.func stage(x, y, s) { tanh((0.5*s - x)/0.1)*(x < 0.5*s ? min(1, (s - y)/0.1) : min(1, y/0.1)) }
.ends
