.subckt pll_cp_amp vctrl vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vdd vss

* mode and tap decode
xinvp preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xbufp presetb vss vss vdd vdd presetd sky130_fd_sc_hd__inv_1
xinv1 vsel1 vss vss vdd vdd sel1b sky130_fd_sc_hd__inv_1
xinv0 vsel0 vss vss vdd vdd sel0b sky130_fd_sc_hd__inv_1
xdcal presetd sel1b sel0b vss vss vdd vdd calb sky130_fd_sc_hd__nand3_1
xdlo presetd sel1b vsel0 vss vss vdd vdd lob sky130_fd_sc_hd__nand3_1
xdhi presetd vsel1 vss vss vdd vdd hib sky130_fd_sc_hd__nand2_1
xecal calb vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xelo lob vss vss vdd vdd lo sky130_fd_sc_hd__inv_1
xehi hib vss vss vdd vdd hi sky130_fd_sc_hd__inv_1

* input select
xmn_ctrl vctrl presetb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
xmp_ctrl vctrl presetd inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only
xmn_cal vcal cal inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
xmp_cal vcal calb inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only
xmn_lo vedge_lo lo inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
xmp_lo vedge_lo lob inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only
xmn_hi vedge_hi hi inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
xmp_hi vedge_hi hib inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives gates only

* bias
xbp pd nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the 10 ua diode
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos reference diode
xbc vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the 10 ua diode
xpcb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so the cascode gate sits one vdsat lower
xpnc vbnc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua from the reference diode
xncb vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, so the cascode gate sits one vdsat higher

* nmos input pair
xtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 ua tail
xn1 fa1 idle tn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, long for matching
xn2 fa2 inp tn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, long for matching

* pmos input pair
xtp tp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 ua tail
xp1 fb1 idle tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt so the pair reaches 0.45 v
xp2 fb2 inp tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt so the pair reaches 0.45 v

* folded cascode
xs1 fa1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 ua, above the nmos tail
xs2 fa2 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 ua, above the nmos tail
xc1 x1 vbpc fa1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vdsat for output swing
xc2 o1 vbpc fa2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vdsat for output swing
xk1 x1 vbnc fb1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vdsat for output swing
xk2 o1 vbnc fb2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vdsat for output swing
xb1 fb1 x1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for mirror accuracy
xb2 fb2 x1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for mirror accuracy

* output stage
xout idle o1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ moderate inversion, so o1 stays within both cascodes from ff hot to ss cold
xsink idle ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 ua standing current
* the sink is doubled in preset, because a falling step into the 57 pf otherwise drives o1
* to its ceiling and the output undershoots by 77 mv before it recovers
xsinkp idle ng skp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second 80 ua while presetting
xenp skp presetd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ enable, about 10 mv drop
xrb nbias ng vss sky130_fd_pr__res_high_po_0p35 l=615 $ with xcb, holds the sink bias for about 0.6 us
xcb o1 ng sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ couples o1 into the sink gate for class ab slewing
xrz o1 cz vss sky130_fd_pr__res_high_po_0p35 l=4 $ nulling resistor, zero near the output pole
xcc cz idle sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ miller capacitor

* preset switches to the filter
xsmn idle presetd mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low resistance into the 57 pf
xsmp idle presetb mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low resistance into the 57 pf
xson idle presetd out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, out holds 1.9 pf
xsop idle presetb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, out holds 1.9 pf
.ends
