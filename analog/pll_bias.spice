.subckt pll_bias vdd vss en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi

* beta multiplier
* The diffusion resistor's positive temperature coefficient cancels most of the mobility's,
* so this core rises about 15 % from -40 to 125 c and the threshold core below takes the rest.
xbeta_p pbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9.7 ua unit
xbeta_mirror nbeta pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as xbeta_p
xbeta_n nbeta nbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
xbeta_wide pbeta nbeta degen vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units for the delta vgs
xdegen degen vss vss sky130_fd_pr__res_generic_nd w=1 l=83 $ 10 kohm, tc1 +1.4e-3

* threshold-referenced core
* Its pmos are lvt, because at ss, 1.71 v and -40 c a regular pmos diode above the sense
* device's gate left the follower no headroom, and the core's current sagged instead of rising.
xvt_p pvt pvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6.2 ua at tt
xvt_mirror vt_drain pvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as xvt_p
xvt_sense vt_drain vt_gate vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ weak inversion, falls with temperature
xvt_follow pvt vt_drain vt_gate vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide to keep vt_drain below vdd - 0.35 v
xvt_res vt_gate vss vss sky130_fd_pr__res_high_po_0p35 l=88 $ 0.5 v of vgs over 88 kohm
* The follower loop rings without a dominant pole on vt_drain. With the lvt pmos, 0.8 pf left a
* steady 8 mhz oscillation at tt and ff, and 1 pf still rang for about 1 us at ff, 1.89 v and 125 c.
xvt_comp vt_drain vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ 1.6 pf, rings out within 0.4 us at ff, 1.89 v and 125 c

* output units
* The shares are 72 and 28 % at tt, because the threshold core falls about 2.4 times as
* steeply as the beta multiplier rises.
xout_beta nbias pbeta vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ 7.5 ua of nbias from the rising core
xout_vt nbias pvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.85 l=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 $ 2.8 ua from the falling core
xdiode_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit, 10 ua
xcopy_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as xdiode_n
xdiode_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias unit, 10 ua

* start-up and enable
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter
xkick_pu kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
xkick_pd kick nbeta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the pull-up once biased
xkick_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds start-up off when disabled
xkick pbeta kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls pbeta down to start
xkick_vt_pu kick_vt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 ua
* vt_gate sits near the threshold, so the running state is sensed on vt_drain instead
xkick_vt_pd kick_vt vt_drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vt_drain is near 1.3 v once running
xkick_vt_off kick_vt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds start-up off when disabled
xkick_vt pvt kick_vt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls pvt down to start
xoff_beta pbeta en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable, pbeta to vdd
xoff_vt pvt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable, pvt to vdd
xoff_p pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable, pbias to vdd
xoff_n nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disable, nbias to vss

* tap ladder, 40 equal units
xlad1 vss lad1 vss sky130_fd_pr__res_high_po_1p41 l=11.8 $ 3 kohm unit, 15 ua ladder
xlad2 lad1 lad2 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad3 lad2 lad3 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad4 lad3 lad4 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad5 lad4 lad5 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad6 lad5 lad6 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad7 lad6 lad7 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad8 lad7 lad8 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad9 lad8 lad9 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad10 lad9 lad10 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad11 lad10 lad11 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad12 lad11 vedge_lo vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad13 vedge_lo lad13 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad14 lad13 lad14 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad15 lad14 vtap_lo vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad16 vtap_lo lad16 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad17 lad16 lad17 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad18 lad17 lad18 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad19 lad18 lad19 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad20 lad19 vcal vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad21 vcal lad21 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad22 lad21 lad22 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad23 lad22 lad23 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad24 lad23 lad24 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad25 lad24 vtap_hi vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad26 vtap_hi lad26 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad27 lad26 lad27 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad28 lad27 vedge_hi vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad29 vedge_hi lad29 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad30 lad29 lad30 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad31 lad30 lad31 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad32 lad31 lad32 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad33 lad32 lad33 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad34 lad33 lad34 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad35 lad34 lad35 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad36 lad35 lad36 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad37 lad36 lad37 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad38 lad37 lad38 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad39 lad38 lad39 vss sky130_fd_pr__res_high_po_1p41 l=11.8
xlad40 lad39 vdd vss sky130_fd_pr__res_high_po_1p41 l=11.8
.ends pll_bias
