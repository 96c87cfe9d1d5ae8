.subckt pll_cp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd vss
bcp vss out i = 12.5u*v(code)*v(on)*(v(source)*v(uplevel) - v(sink)*v(dnlevel))

* code, enable and compliance
bcode code vss v = u(v(icp0,vss)-v(half)) + 2*u(v(icp1,vss)-v(half)) + 4*u(v(icp2,vss)-v(half)) + 8*u(v(icp3,vss)-v(half))
bhalf half vss v = 0.5*v(vdd,vss)
bon on vss v = u(v(en,vss)-v(half))
bup uplevel vss v = min(1, max(0, v(up,vss)/v(vdd,vss)))
bdn dnlevel vss v = min(1, max(0, v(dn,vss)/v(vdd,vss)))
bsource source vss v = min(1, max(0, (v(vdd,out) - 0.15)/0.15))
bsink sink vss v = min(1, max(0, (v(out,vss) - 0.15)/0.15))
rnb nbias vss 1g
rpb pbias vdd 1g
rid idle vss 1g
rub upb vss 1g
rdb dnb vss 1g
.ends
