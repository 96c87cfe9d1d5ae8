.subckt pll_pfd ref fb run up upb dn dnb vdd vss

* phase flops
xref ref vdd rstd vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest flop, lightest clock load
xfb fb vdd rstd vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as ref side

* reset taps
* each flop output sees the same loads at every edge, because the reset gate swings its output only on
* the second edge and would otherwise slow that edge through its Miller capacitance
xutap qup vss vss vdd vdd uk sky130_fd_sc_hd__inv_1 $ isolates qup from the reset gate
xdtap qdn vss vss vdd vdd dk sky130_fd_sc_hd__inv_1 $ isolates qdn from the reset gate

* reset
* the outputs are gated by the reset as well, because the flop's own
* reset-to-q runs through a weak hvt pull-up and would set the pulse width
xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1 $ light load on run
xboth uk dk vss vss vdd vdd both sky130_fd_sc_hd__nor2_1 $ both outputs high, taps and two gates give 170 to 280 ps pulses
xrst both runb vss vss vdd vdd rstd sky130_fd_sc_hd__nor2_2 $ or run low, drives both resets and gates

* up drivers
* the output gates are twice the minimum so that ug and dg settle long before the reset edge. With the
* minimum gate the later output was still settling and ended its pulse early, a few percent of slope.
xugate qup rstd vss vss vdd vdd ug sky130_fd_sc_hd__nand2_2 $ same gate on both sides
xutn ug vdd ut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xutp ug vss ut vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xuon up ut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xuop up ut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xuin ui ug vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xuip ui ug vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xubn upb ui vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xubp upb ui vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges

* dn drivers
xdgate qdn rstd vss vss vdd vdd dg sky130_fd_sc_hd__nand2_2 $ same gate on both sides
xdtn dg vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xdtp dg vss dt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xdon dn dt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdop dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xdin di dg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xdip di dg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xdbn dnb di vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdbp dnb di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
.ends
