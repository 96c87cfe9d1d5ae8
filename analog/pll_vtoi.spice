.subckt pll_vtoi vctrl nbias bias_start run nfix pfix ntail ptail vdd vss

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

* fixed references
* Each reference is one finger of the ring's own header or footer, so the ring's fixed share
* is a finger count at every corner.
xfix_sink pfix_ref nbias_filtered vss vss sky130_fd_pr__nfet_01v8 w=38 l=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ bias diode's length, about 130 ua at tt, centres the bands at tt
xpfix_diode pfix_ref pfix_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ one header finger
xfix_source nfix_ref pfix_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 $ copy of the header finger
xnfix_diode nfix_ref nfix_ref vss vss sky130_fd_pr__nfet_01v8 w=2.04 l=0.25 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 $ one footer finger

* fixed line filters
* Stopping and starting the footers moves their gate charge, so both resistors are shorted while
* run is low and for about 8 reference cycles after it rises, and while the bias starts.
xnfix_res nfix_ref nfix vss sky130_fd_pr__res_high_po_0p35 l=1477 $ 1.6 mohm, corner near 7 khz with the caps
xpfix_res pfix_ref pfix vss sky130_fd_pr__res_high_po_0p35 l=1477 $ 1.6 mohm, corner near 7 khz with the caps
* Both lines sit near mid-supply, where a single nmos with its body at vss is below threshold, so
* each switch is a low-threshold transmission gate.
xnfix_pass_n nfix_ref bypass nfix vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, injects tens of uv
xnfix_pass_p nfix_ref bypassb nfix vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest low-threshold pmos
xpfix_pass_n pfix_ref bypass pfix vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, injects tens of uv
xpfix_pass_p pfix_ref bypassb pfix vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest low-threshold pmos
xnfix_cap1 vss nfix vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xnfix_cap2 vss nfix vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xnfix_cap3 vss nfix vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xnfix_cap4 vss nfix vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xnfix_cap5 vss nfix vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xpfix_cap1 vdd pfix vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf to vdd, which the headers' gates follow
xpfix_cap2 vdd pfix vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xpfix_cap3 vdd pfix vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xpfix_cap4 vdd pfix vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap
xpfix_cap5 vdd pfix vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pf gate cap

* hold after run
* hold stays high for about 8 reference cycles after run rises and rises again at once when run falls.
* plain inverters, because the kit cell here stalls the operating-point search
xrunb_p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xrunb_n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xhold_res run run_slow vss sky130_fd_pr__res_high_po_0p35 l=330 $ 355 kohm, about 0.16 us with the cap at tt
xhold_cap run_slow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
xhold_clear run_slow runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 0.8 pf in a few ns
xhold_p hold run_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little
xhold_n hold run_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the slow ramp draws little

* bypass while held or while the bias starts
xbypass_p1 nor_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic nor
xbypass_p2 bypassb bias_start nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic nor
xbypass_n1 bypassb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic nor
xbypass_n2 bypassb bias_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic nor
xbypass_inv_p bypass bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xbypass_inv_n bypass bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter

* half-supply reference
xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=120 $ 7 ua divider
xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ equal halves put vref at vcal
* the divider's noise reaches the pair as vctrl's does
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
xcopy ntail psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=179.2 l=1 ad=51.968 as=51.968 pd=359.02 ps=359.02 $ 2.8 x the sum, tuning share under 40 % at the top of the window

* tuning references
xndiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ two tuning footer fingers, at twice the footer's length for low flicker noise
xpref ptail ntail vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=0.5 nf=2 ad=1.1832 as=2.3664 pd=8.74 ps=17.48 $ matches xndiode
xpdiode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.32 l=0.7 nf=2 ad=2.3664 as=4.7328 pd=16.9 ps=33.8 $ two tuning header fingers
.ends pll_vtoi
