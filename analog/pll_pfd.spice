.subckt pll_pfd ref fb run up upb dn dnb vdd vss

* phase flops
xref ref vdd rstd vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest flop, lightest clock load
xfb fb vdd rstd vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as ref side
xfbload fb vss vss vdd vdd fb_load sky130_fd_sc_hd__inv_1 $ matches the lock window's tap on ref

* reset taps
* each flop output sees the same loads at every edge, because the reset gate swings its output only on
* the second edge and would otherwise slow that edge through its Miller capacitance
xutap qup vss vss vdd vdd uk sky130_fd_sc_hd__inv_1 $ isolates qup from the reset gate
xdtap qdn vss vss vdd vdd dk sky130_fd_sc_hd__inv_1 $ isolates qdn from the reset gate

* nand reset gated by run
* rstd = nand(qup, qdn) and run, built as a nor on the inverted taps (de morgan), a delay pair and a
* nor2 with run. The outputs are gated by rstd as well, because the flop's own reset-to-q runs through
* a weak hvt pull-up and would set the pulse width.
* The nor and the delay pair use standard-vt devices. The kit's hvt pull-ups spread the pulse 1.8 times
* from fast to the slow-cold crossing, against the 2 times of the 150 to 300 ps window.
xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1 $ light load on run
xboth_p1 both_stack uk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series pull-up, its width centres the pulse in 150 to 300 ps
xboth_p2 both dk both_stack vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as p1
xboth_n1 both uk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its edge ends no pulse
xboth_n2 both dk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its edge ends no pulse
xdelay1_n both_inv both vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast fall, since n edges spread most over the corners
xdelay1_p both_inv both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its edge only releases the reset
xdelay2_n both_late both_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one nor2 input
xdelay2_p both_late both_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ sharp edge into xrst, whose fall is the longest stage of the reset
xrst both_late runb vss vss vdd vdd rstd sky130_fd_sc_hd__nor2_2 $ nand(qup, qdn) and run, drives both resets and gates

* up drivers
* the output gates are twice the minimum so that ug and dg settle long before the reset edge. With the
* minimum gate the later output was still settling and ended its pulse early, a few percent of slope.
xugate qup rstd vss vss vdd vdd ug sky130_fd_sc_hd__nand2_2 $ same gate on both sides
xup_pass_n ug vdd ut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xup_pass_p ug vss ut vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xup_drive_n up ut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xup_drive_p up ut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xup_pre_n ui ug vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xup_pre_p ui ug vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xupb_drive_n upb ui vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xupb_drive_p upb ui vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges

* dn drivers
xdgate qdn rstd vss vss vdd vdd dg sky130_fd_sc_hd__nand2_2 $ same gate on both sides
xdn_pass_n dg vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xdn_pass_p dg vss dt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xdn_drive_n dn dt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdn_drive_p dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xdn_pre_n di dg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xdn_pre_p di dg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xdnb_drive_n dnb di vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdnb_drive_p dnb di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
.ends pll_pfd
