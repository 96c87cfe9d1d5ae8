.subckt pll_cp up upb dn dnb en icp0 icp1 icp2 icp3 nbias pbias idle out vdd vss

* reference
* pbias is left unused, because the pump sets its own current as half of vdd across five units of the
* filter resistor, so that icp times r holds over corners.
* the divider is res_high_po, because an xhigh_po node made the core's operating point
* search singular at the fast corner
xdiv_top vdd half vss sky130_fd_pr__res_high_po_0p69 l=308 $ divider, about 6 ua
xdiv_bot half vss vss sky130_fd_pr__res_high_po_0p69 l=308 $ same as xdiv_top, so half sits at vdd/2
xota_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit, 10 ua
xota_fb fold sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt keeps the tail in saturation
xota_ref pgate half tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xota_fb, matched pair
xota_load fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbias unit
xota_mir pgate fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xota_load, unity mirror
xref_sw ref_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ replica of the bit switches
xref_p sense pgate ref_s vdd sky130_fd_pr__pfet_01v8 w=41.54 l=2 ad=12.05 as=12.05 pd=83.66 ps=83.66 $ 25.7 ua reference, ratio trimmed for 12.5 ua units
xrref1 sense rref1 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref2 rref1 rref2 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref3 rref2 rref3 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref4 rref3 rref4 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref5 rref4 vss vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit

* sink reference
xcopy_sw copy_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ same as xref_sw
xcopy_p ngate pgate copy_s vdd sky130_fd_pr__pfet_01v8 w=41.54 l=2 ad=12.05 as=12.05 pd=83.66 ps=83.66 $ same as xref_p
xnref ngate ngate nref_s vss sky130_fd_pr__nfet_01v8 w=21.37 l=4 ad=6.197 as=6.197 pd=43.32 ps=43.32 $ 1.5 % over the up and down match at vcal, which centres the down slope over the corners
xnref_sw nref_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0685 l=0.15 ad=0.3099 as=0.3099 pd=2.717 ps=2.717 $ replica of the bit switches

* current bits
xbit0_nand icp0 en vss vss vdd vdd off0 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit0_inv off0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc0_sw src0_s off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same drop in every bit
xsrc0 src pgate src0_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit of 12.5 ua
xsnk0 snk ngate snk0_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit of 12.5 ua
xsnk0_sw snk0_s on0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same drop in every bit
xbit1_nand icp1 en vss vss vdd vdd off1 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit1_inv off1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc1_sw src1_s off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit, same drop
xsrc1 src pgate src1_s vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two units of 12.5 ua
xsnk1 snk ngate snk1_s vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units of 12.5 ua
xsnk1_sw snk1_s on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the bit, same drop
xbit2_nand icp2 en vss vss vdd vdd off2 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit2_inv off2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc2_sw src2_s off2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit, same drop
xsrc2 src pgate src2_s vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ four units of 12.5 ua
xsnk2 snk ngate snk2_s vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units of 12.5 ua
xsnk2_sw snk2_s on2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the bit, same drop
xbit3_nand icp3 en vss vss vdd vdd off3 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit3_inv off3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc3_sw src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the bit, same drop
xsrc3 src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ eight units of 12.5 ua
xsnk3 snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ eight units of 12.5 ua
xsnk3_sw snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the bit, same drop

* steering
* local inverters give the switches sharp edges, because slow edges from the detector leave both
* paths of a side open and the charge parked on src then follows the pulse width.
xdrv_upb up vss vss vdd vdd s_upb sky130_fd_sc_hd__inv_2 $ sharp edges into about 9 ff of switch gates
xdrv_up upb vss vss vdd vdd s_up sky130_fd_sc_hd__inv_2 $ same as xdrv_upb
xdrv_dnb dn vss vss vdd vdd s_dnb sky130_fd_sc_hd__inv_2 $ same as xdrv_upb
xdrv_dn dnb vss vss vdd vdd s_dn sky130_fd_sc_hd__inv_2 $ same as xdrv_upb
xup_out out s_upb src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop at the top of the window
xup_idle idle s_up src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xup_out
xdn_out out s_dn snk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the drop of w=2, so snk settles sooner after each switching gap
xdn_idle idle s_dnb snk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xdn_out
xup_out_n out s_up src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts where src is too low for the pmos; small, for little injected charge
xup_idle_n idle s_upb src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xup_out_n
xdn_out_p out s_dnb snk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts where snk is too high for the nmos; small, for little injected charge
xdn_idle_p idle s_dn snk vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xdn_out_p

* estimated wire loads until drawn
* minimum-width met1 over field is 0.085 ff/um to substrate in the kit's extraction rules (area and
* both fringes), with no coupling to neighbours
cwire_src src vss 3.4f $ 40 um of met1 at 0.085 ff/um
cwire_snk snk vss 3.4f $ 40 um of met1 at 0.085 ff/um
cwire_pgate pgate vss 6.8f $ 80 um of met1 at 0.085 ff/um, across the source array
cwire_ngate ngate vss 6.8f $ 80 um of met1 at 0.085 ff/um, across the sink array
cwire_s_up s_up vss 0.85f $ 10 um of met1 at 0.085 ff/um
cwire_s_upb s_upb vss 0.85f $ 10 um of met1 at 0.085 ff/um
cwire_s_dn s_dn vss 0.85f $ 10 um of met1 at 0.085 ff/um
cwire_s_dnb s_dnb vss 0.85f $ 10 um of met1 at 0.085 ff/um
cwire_idle idle vss 2.6f $ 30 um of met1 at 0.085 ff/um to the port
cwire_out out vss 2.6f $ 30 um of met1 at 0.085 ff/um to the port
.ends pll_cp
