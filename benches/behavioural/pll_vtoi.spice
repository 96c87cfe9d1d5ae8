.subckt pll_vtoi vctrl nbias bias_start nfix pfix ntail ptail vdd vss
bfixed vdd nfix i = 174.8u
xmnf nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 ; fixed line diode, two footer fingers
bfixed_p pfix vss i = 174.8u
xmpf pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.16 l=0.35 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 ; fixed line diode, two header fingers
btune vdd ntail i = 231.2u*max(0, v(vctrl,vss))
xmn ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 ; tuning diode, two footer fingers
bcopy ptail vss i = 231.2u*max(0, v(vctrl,vss))
xmp ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.32 l=0.7 nf=2 ad=2.3664 as=4.7328 pd=16.9 ps=33.8 ; tuning diode, two header fingers
rnb nbias vss 1g
.ends
