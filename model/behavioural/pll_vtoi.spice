.subckt pll_vtoi vctrl nbias bias_start ntail ptail vdd vss
btune vdd ntail i = 60u + 34u*max(0, v(vctrl,vss))
xmn ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail mirror diode
bcopy ptail vss i = 60u + 34u*max(0, v(vctrl,vss))
xmp ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail mirror diode
rnb nbias vss 1g
.ends
