.subckt pll_vtoi vctrl nbias bias_start run nfix pfix ntail ptail vdd vss
bfixed vdd nfix i = 87.4u
xmnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 ; fixed line diode, one footer finger
bfixed_p pfix vss i = 87.4u
xmpf pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 ; fixed line diode, one header finger
btune vdd ntail i = 115.6u*max(0, v(vctrl,vss))
xmn ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 ; tuning diode, one footer finger
bcopy ptail vss i = 115.6u*max(0, v(vctrl,vss))
xmp ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 ; tuning diode, one header finger
rnb nbias vss 1g
rrun run vss 1g
.ends
