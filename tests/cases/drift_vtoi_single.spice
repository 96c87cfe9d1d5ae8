.subckt pll_vtoi vctrl nbias bias_start ntail ptail vdd vss
xfilter_res nbias nbias_filtered vss sky130_fd_pr__res_high_po_0p35 l=1477
xbypass nbias bias_start nbias_filtered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xfix psum nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48
+ pd=24.58 ps=24.58 $ continued line
xcopy ntail psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1
xndiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends pll_vtoi
.subckt pll_osc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss
xvtoi vctrl nbias bias_start ntail ptail vdd vss pll_vtoi
.ends pll_osc
