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
xref_sw_a ref_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ bit switch unit scaled with the reference half
xref_sw_b ref_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ same as xref_sw_a
xref_p_a sense pgate ref_s vdd sky130_fd_pr__pfet_01v8 w=20.77 l=2 ad=6.023 as=6.023 pd=42.12 ps=42.12 $ two source units, 25.7 ua, ratio trimmed for 12.5 ua units
xref_p_b sense pgate ref_s vdd sky130_fd_pr__pfet_01v8 w=20.77 l=2 ad=6.023 as=6.023 pd=42.12 ps=42.12 $ same as xref_p_a
xrref1 sense rref1 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref2 rref1 rref2 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref3 rref2 rref3 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref4 rref3 rref4 vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit
xrref5 rref4 vss vss sky130_fd_pr__res_high_po_1p41 l=29.19 $ filter resistor unit

* sink reference
xcopy_sw_a copy_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ bit switch unit scaled with the reference half
xcopy_sw_b copy_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.077 l=0.15 ad=0.6023 as=0.6023 pd=4.734 ps=4.734 $ same as xcopy_sw_a
xcopy_p_a ngate pgate copy_s vdd sky130_fd_pr__pfet_01v8 w=20.77 l=2 ad=6.023 as=6.023 pd=42.12 ps=42.12 $ same as xref_p_a
xcopy_p_b ngate pgate copy_s vdd sky130_fd_pr__pfet_01v8 w=20.77 l=2 ad=6.023 as=6.023 pd=42.12 ps=42.12 $ same as xcopy_p_a
xnref_a ngate ngate nref_s vss sky130_fd_pr__nfet_01v8 w=10.53 l=4 ad=3.054 as=3.054 pd=21.64 ps=21.64 $ two sink units, 0.7 % over the up and down match at vcal at tt, which keeps the down slope at slow under 105 %
xnref_b ngate ngate nref_s vss sky130_fd_pr__nfet_01v8 w=10.53 l=4 ad=3.054 as=3.054 pd=21.64 ps=21.64 $ same as xnref_a
xnref_sw_a nref_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1.3162 l=0.15 ad=0.3817 as=0.3817 pd=3.212 ps=3.212 $ bit switch unit scaled with the reference half
xnref_sw_b nref_s vdd vss vss sky130_fd_pr__nfet_01v8 w=1.3162 l=0.15 ad=0.3817 as=0.3817 pd=3.212 ps=3.212 $ same as xnref_sw_a

* current bits
* every bit is built from the same source, sink and switch units, because devices of
* different widths fall in different model bins and bit 0 alone then ran 3 % weak
xbit0_nand icp0 en vss vss vdd vdd off0 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit0_inv off0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc0_sw src0_s off0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit switch, one per source unit
xsrc0 src pgate src0_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ source unit of 12.5 ua
xsnk0 snk ngate snk0_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink unit of 12.5 ua
xsnk0_sw snk0_s on0 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ unit switch, one per sink unit
xbit1_nand icp1 en vss vss vdd vdd off1 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit1_inv off1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc1_swa src1_s off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc1_swb src1_s off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc1a src pgate src1_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc1b src pgate src1_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsnk1a snk ngate snk1_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk1b snk ngate snk1_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk1_swa snk1_s on1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk1_swb snk1_s on1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xbit2_nand icp2 en vss vss vdd vdd off2 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit2_inv off2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc2_swa src2_s off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc2_swb src2_s off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc2_swc src2_s off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc2_swd src2_s off2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc2a src pgate src2_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc2b src pgate src2_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc2c src pgate src2_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc2d src pgate src2_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsnk2a snk ngate snk2_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk2b snk ngate snk2_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk2c snk ngate snk2_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk2d snk ngate snk2_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk2_swa snk2_s on2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk2_swb snk2_s on2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk2_swc snk2_s on2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk2_swd snk2_s on2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xbit3_nand icp3 en vss vss vdd vdd off3 sky130_fd_sc_hd__nand2_1 $ static bit gate, smallest cell
xbit3_inv off3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1 $ static bit gate, smallest cell
xsrc3_swa src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swb src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swc src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swd src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swe src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swf src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swg src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3_swh src3_s off3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xsrc0_sw
xsrc3a src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3b src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3c src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3d src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3e src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3f src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3g src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsrc3h src pgate src3_s vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xsrc0
xsnk3a snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3b snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3c snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3d snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3e snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3f snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3g snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3h snk ngate snk3_s vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xsnk0
xsnk3_swa snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swb snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swc snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swd snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swe snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swf snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swg snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw
xsnk3_swh snk3_s on3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as xsnk0_sw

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
