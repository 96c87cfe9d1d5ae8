* stand-in for pll_vtoi in the tests of benches/osc_noise.sp: each line is a resistor from a fixed
* voltage, so its noise is 4kTR, and each reference diode carries a set current
.subckt pll_vtoi vctrl nbias bias_start run nfix pfix ntail ptail vdd vss

* reference diodes
infix vdd nfix_ref {i_nfix}
xnfix_diode nfix_ref nfix_ref vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25
intail vdd ntail_ref {i_ntail}
xndiode ntail_ref ntail_ref vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25
ipfix pfix_ref vss {i_pfix}
xpfix_diode pfix_ref pfix_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35
iptail ptail_ref vss {i_ptail}
xpdiode ptail_ref ptail_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35

* lines
vnfix nfix_dc vss 1.0
rnfix nfix_dc nfix {r_nfix}
vntail ntail_dc vss 1.0
rntail ntail_dc ntail {r_ntail}
vpfix pfix_dc vss 0.85
rpfix pfix_dc pfix {r_pfix}
vptail ptail_dc vss 0.9
rptail ptail_dc ptail {r_ptail}

* hold from run
xhold_inv run vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
.ends
