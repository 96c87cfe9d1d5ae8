.subckt pll_pfd ref fb run up upb dn dnb vdd vss

* phase flops
xref ref vdd rstd vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1 $ smallest flop, lightest clock load
xfb fb vdd rstd vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1 $ same as ref side

* reset with delay
* the outputs are gated by the delayed reset as well, because the flop's own
* reset-to-q runs through a weak hvt pull-up and would set the pulse width
xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1 $ light load on run
xboth qup qdn runb vss vss vdd vdd rst0 sky130_fd_sc_hd__a21oi_1 $ both high or run low
xdly1 rst0 vss vss vdd vdd rst1 sky130_fd_sc_hd__inv_1 $ four stages give 180 to 270 ps pulses
xdly2 rst1 vss vss vdd vdd rst2 sky130_fd_sc_hd__inv_1 $ delay stage
xdly3 rst2 vss vss vdd vdd rst3 sky130_fd_sc_hd__inv_1 $ delay stage
xdly4 rst3 vss vss vdd vdd rstd sky130_fd_sc_hd__inv_1 $ drives both resets and gates

* up drivers
xugate qup rstd vss vss vdd vdd ug sky130_fd_sc_hd__nand2_1 $ same gate on both sides
xutn ug vdd ut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xutp ug vss ut vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xuon up ut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xuop up ut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xuin ui ug vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xuip ui ug vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xubn upb ui vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xubp upb ui vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges

* dn drivers
xdgate qdn rstd vss vss vdd vdd dg sky130_fd_sc_hd__nand2_1 $ same gate on both sides
xdtn dg vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pass gate matches one inverter
xdtp dg vss dt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pass gate matches one inverter
xdon dn dt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdop dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xdin di dg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum predriver
xdip di dg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum predriver
xdbn dnb di vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 ff switch gate
xdbp dnb di vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
.ends
