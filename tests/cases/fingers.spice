* two drawn cells and one schematic cell, for the finger merge
.subckt pll_ring a b c vdd vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3.5 l=0.15
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=10 w=3.5 l=0.15
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3.5 l=0.3
X3 a vdd c vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
C0 a vss 1f
.ends
.subckt pll_bank a vss
X0 a vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 a vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends
.subckt pll_vtoi a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ comment
X1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
