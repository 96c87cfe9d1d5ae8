* stand-in for pll_vtoi in the tests of benches/osc_noise.sp: each line is a resistor from a fixed
* voltage, so its noise is 4kTR, and each line diode sits on its own node with a set current
.subckt pll_vtoi vctrl nbias bias_start nfix pfix ntail ptail vdd vss

* line diodes
infix vdd nfix_set {i_nfix}
xnfix_diode nfix_set nfix_set vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25
intail vdd ntail_set {i_ntail}
xndiode ntail_set ntail_set vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25
ipfix pfix_set vss {i_pfix}
xpfix_diode pfix_set pfix_set vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35
iptail ptail_set vss {i_ptail}
xpdiode ptail_set ptail_set vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35

* lines
vnfix nfix_dc vss 1.0
rnfix nfix_dc nfix {r_nfix}
vntail ntail_dc vss 1.0
rntail ntail_dc ntail {r_ntail}
vpfix pfix_dc vss 0.85
rpfix pfix_dc pfix {r_pfix}
vptail ptail_dc vss 0.9
rptail ptail_dc ptail {r_ptail}

* a noiseless conductance across the ntail resistor while bias start is high, so the ntail
* line's noise drops to a quarter
bstart ntail_dc ntail i=u(v(bias_start)-0.9)*(v(ntail_dc)-v(ntail))/{r_ntail}
.ends
