.subckt pll_vtoi vctrl nbias bias_start ntail ptail vdd vss

* fixed current
xfix psum nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 x the bias diode, 30 ua

* half-supply reference
xrtop vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 8 ua divider
xrbottom vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ equal halves put vref at vcal

* degenerated pair
* The tuning current is steered between the sum and vdd by a pair whose tails come from nbias, so its
* share of the stage current is set by device ratios and stays under 40 % at every corner.
xina psum vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt for the bottom of the window
xinb vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xina
xdeg sa sb vss sky130_fd_pr__res_xhigh_po_0p35 l=2 $ steers fully within 0.4 v of vref
xtaila sa nbias vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 10.5 ua, half the tuning current
xtailb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ matches xtaila

* sum and copy
xsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low density keeps psum high
xcopy ntail psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 x the sum

* header and footer references
xndiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/8 of a ring footer
xpref ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xndiode
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 of a ring header
.ends
