* stand-in for pll_cp in the tests of benches/cp_match.sp: currents linear in out, known by construction
* code from the icp bits; up sources into out, dn sinks from out; the down current carries a
* mismatch of m0 + m1 * code
.subckt pll_cp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd vss
bup vdd out i = (v(up) / v(vdd)) * (v(icp0) + 2 * v(icp1) + 4 * v(icp2) + 8 * v(icp3)) / v(vdd)
+ * 12.5u * (1 + {su} * (v(out) - {vcal}))
bdn out vss i = (v(dn) / v(vdd)) * (v(icp0) + 2 * v(icp1) + 4 * v(icp2) + 8 * v(icp3)) / v(vdd)
+ * 12.5u * (1 + {sd} * (v(out) - {vcal}))
+ * (1 + {m0} + {m1} * (v(icp0) + 2 * v(icp1) + 4 * v(icp2) + 8 * v(icp3)) / v(vdd))
ridle idle vss 1meg
.ends
