.subckt pll_ring ntail ptail run p0 p1 p2 vdd vss
xsense sense ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of the tail diode
vsense held sense 0
bheld held vss v = 0.5*v(vdd,vss)
bstage tail vss v = 5.5*i(vsense)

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
.func stage(x, y, s) { tanh((0.5*s - x)/0.1)*(x < 0.5*s ? min(1, (s - y)/0.1) : min(1, y/0.1)) }
.ends
