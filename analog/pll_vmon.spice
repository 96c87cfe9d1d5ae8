.subckt pll_vmon vctrl vtap_lo vtap_hi ref vhi vlo vdd vss

* local clock
xclk ref vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_1

* the ladder taps are about 28 kohm, so each gets its own reservoir against kickback
xctap_lo vtap_lo vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf, tames the preamp gate kick
xctap_hi vtap_hi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pf, tames the preamp gate kick

* comparator above vtap_hi
xpa_hi qm_hi vctrl s_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp, keeps the latch kick off the inputs
xpb_hi qp_hi vtap_hi s_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
xrs_hi s_hi vss vss sky130_fd_pr__res_high_po_0p35 l=18 $ self-biased tail, 10 to 30 ua over the taps
xla_hi qm_hi qm_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, gain near 3
xlb_hi qp_hi qp_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, gain near 3
xtail_hi t_hi clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the pair, fast decision
xinp_hi ap_hi qp_hi t_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the preamp hides its kick
xinm_hi an_hi qm_hi t_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
xln_hi xp_hi xn_hi ap_hi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xrn_hi xn_hi xp_hi an_hi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xlp_hi xp_hi xn_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, regenerates before the nand trips
xrp_hi xn_hi xp_hi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, regenerates before the nand trips
xsxp_hi xp_hi clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsxn_hi xn_hi clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsap_hi ap_hi clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsan_hi an_hi clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xset_hi xp_hi vhib vss vss vdd vdd vhi sky130_fd_sc_hd__nand2_1
xrst_hi xn_hi vhi vss vss vdd vdd vhib sky130_fd_sc_hd__nand2_1

* comparator below vtap_lo
xpa_lo qm_lo vtap_lo s_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp, keeps the latch kick off the inputs
xpb_lo qp_lo vctrl s_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
xrs_lo s_lo vss vss sky130_fd_pr__res_high_po_0p35 l=18 $ self-biased tail, 10 to 30 ua over the taps
xla_lo qm_lo qm_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, gain near 3
xlb_lo qp_lo qp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, gain near 3
xtail_lo t_lo clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as the pair, fast decision
xinp_lo ap_lo qp_lo t_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, the preamp hides its kick
xinm_lo an_lo qm_lo t_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the other input
xln_lo xp_lo xn_lo ap_lo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xrn_lo xn_lo xp_lo an_lo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
xlp_lo xp_lo xn_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, regenerates before the nand trips
xrp_lo xn_lo xp_lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt, regenerates before the nand trips
xsxp_lo xp_lo clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsxn_lo xn_lo clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsap_lo ap_lo clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xsan_lo an_lo clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xset_lo xp_lo vlob vss vss vdd vdd vlo sky130_fd_sc_hd__nand2_1
xrst_lo xn_lo vlo vss vss vdd vdd vlob sky130_fd_sc_hd__nand2_1
.ends
