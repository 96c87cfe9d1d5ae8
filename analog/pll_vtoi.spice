.subckt pll_vtoi vctrl nbias bias_start nfix pfix ntail ptail vdd vss

* nbias filter
* The resistor is shorted while bias_start is high, so nbias_filtered follows the bias as it
* starts and the 22 us time constant only has to clear the switch's own charge.
xfilter_res nbias nbias_filtered vss sky130_fd_pr__res_high_po_0p35 l=1477 $ 1.6 mohm, corner near 7 khz with the caps
xbypass nbias bias_start nbias_filtered vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 14 pf in under 0.1 us, injects under 0.1 mv
* the gates of the fixed sinks and tuning tails give about 8 pf more, so two caps make up the 14 pf
xfilter_cap1 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xfilter_cap2 vss nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap

* fixed references
* Each line is held by its own diode, because a filtered gate line drifts after run. The headers and
* footers put a net charge on their gates every cycle in simulation (about 5 na on pfix and 0.4 to
* 1.6 na on nfix at 1.2 ghz), which over a filter resistor moves the line for tens of microseconds.
* The diodes are two fingers of the ring's own header and footer, so the fixed share is a finger count
* at every corner, and area keeps their flicker noise low.
xpfix_sink pfix_sink nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=136 l=4 ad=39.44 as=39.44 pd=272.58 ps=272.58 $ 17 x the bias diode's w/l, 544 um2 of gate for low flicker noise, holds band 0 above 1.2 ghz at vcal on the drawn ring at slow -40 c
* The ring's ripple on a sink's drain puts a net charge on nbias_filtered through the sink's gate,
* so each drain sits behind an rc that cuts the ripple about tenfold.
xpfix_iso pfix pfix_sink vss sky130_fd_pr__res_high_po_0p69 l=1 $ about 1 kohm, 0.25 v of drop leaves the sink saturated
xpfix_iso_cap pfix_sink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, corner near 90 mhz
xnfix_iso nfix_mirror nfix_sink vss sky130_fd_pr__res_high_po_0p69 l=1 $ matches xpfix_iso
xnfix_iso_cap nfix_sink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches xpfix_iso_cap
xpfix_diode pfix pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.16 l=0.35 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ two header fingers
xnfix_sink nfix_sink nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=136 l=4 ad=39.44 as=39.44 pd=272.58 ps=272.58 $ matches xpfix_sink
xnfix_mirror nfix_mirror nfix_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ long for low flicker noise, low vt for the sink's headroom
xnfix_source nfix nfix_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches xnfix_mirror
xnfix_diode nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ two footer fingers

* half-supply reference
* the divider's noise reaches the pair as vctrl's does, and it must settle its caps well inside
* the 5.12 us of bias_start
xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=28 $ 30 kohm, 30 ua divider, 0.6 us with the caps
xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ equal halves put vref at vcal
xvref_cap1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 13 pf gate cap
xvref_cap2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 13 pf gate cap
xvref_cap3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 13 pf gate cap

* degenerated pair
* tuning current steered by a degenerated pair whose tails come from nbias, so its share is set by ratios
xina psum vctrl sa vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low vt for the bottom of the window
xinb vdd vref sb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xina
xdeg sa sb vss sky130_fd_pr__res_high_po_0p35 l=1.75 $ 1.9 kohm, steers fully within the window at every corner
xtaila sa nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=4 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ half the tuning current, 154 um2 of gate for low flicker noise
xtailb sb nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=4 ad=11.136 as=11.136 pd=77.38 ps=77.38 $ matches xtaila

* sum and copy
xsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ low density keeps psum high, and its gate small enough to keep the psum pole near 40 mhz
xcopy ntail psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 2.5 x the sum, tuning share under 40 % at the top of the window

* tuning references
xndiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ two tuning footer fingers
xpref ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ matches xndiode
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.32 l=0.7 nf=2 ad=2.3664 as=4.7328 pd=16.9 ps=33.8 $ two tuning header fingers
.ends pll_vtoi
