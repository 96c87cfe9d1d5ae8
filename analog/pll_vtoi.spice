.subckt pll_vtoi vctrl nbias bias_start ntail ptail vdd vss

* nbias filter
* The resistor is shorted while bias_start is high, so nbias_filtered follows the bias as it
* starts and the 22 us time constant only has to clear the switch's own charge.
xfilter_res nbias nbias_filtered vss sky130_fd_pr__res_high_po_0p35 l=1477 $ 1.6 mohm, corner near 7 khz with the caps
xbypass nbias bias_start nbias_filtered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 14 pf in under 0.1 us, injects under 0.1 mv
xfilter_cap1 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xfilter_cap2 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xfilter_cap3 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xfilter_cap4 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xfilter_cap5 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap

* fixed current
xfix psum nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 x the bias diode's w/l, 24 um2 of gate for low flicker noise

* half-supply reference
xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=120 $ 7 ua divider
xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ equal halves put vref at vcal

* degenerated pair
* tuning current steered by a degenerated pair whose tails come from nbias, so its share is set by ratios
xina psum vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt for the bottom of the window
xinb vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xina
xdeg sa sb vss sky130_fd_pr__res_high_po_0p35 l=7 $ 7.6 kohm, steers fully within the window at every corner
xtaila sa nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ half the tuning current, 9.6 um2 of gate, tuning share near 40 % at the top of the window
xtailb sb nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ matches xtaila

* sum and copy
xsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low density keeps psum high
xcopy ntail psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 x the sum

* header and footer references
xndiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring footer's length, so the ratio holds at every corner
xpref ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xndiode
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring header's length
.ends pll_vtoi
