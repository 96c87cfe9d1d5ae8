.subckt pll_vtoi vctrl nbias bias_start ntail ptail nfix pfix vdd vss
xfilter_res nbias nbias_filtered vss sky130_fd_pr__res_high_po_0p35 l=1477
xfix psum nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=12 l=2
xnfix_diode nfix_ref nfix_ref vss vss sky130_fd_pr__nfet_01v8 w=40.8 l=0.25
xnfix_res nfix_ref nfix vss sky130_fd_pr__res_high_po_0p35 l=1000
xpfix_diode pfix_ref pfix_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81.6 l=0.35
xpfix_res pfix_ref pfix vss sky130_fd_pr__res_high_po_0p35 l=1000
.ends pll_vtoi
.subckt pll_osc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss
xvtoi vctrl nbias bias_start ntail ptail nfix pfix vdd vss pll_vtoi
.ends pll_osc
