.subckt pll_div2 in run q qb vdd vss

xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1 $ reset is off the fast path

* input latch
xp1a a1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, sized up
xp1b n1 in a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, sized up
xn1 n1 out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ single pull-down

* precharge stage
* run low holds n2 low, so out stays high and q low whatever the clock does
xp2r a2 runb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut in the precharge path
xp2 n2 in a2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within half a 3.5 ghz cycle
xn2a n2 n1 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xn2b b2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xn2r n2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset hold only

* output stage
xp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up
xn3a out in b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
xn3b b3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* buffers
xqn q out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives the counter input
xqp q out vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n for equal edges
xbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ qb is lightly loaded
xbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for equal edges

* estimated wire loads until drawn, 0.2 ff/um of metal1 or metal2 with neighbours
cwire_in in vss 3f $ 15 um clock strap across the cell
cwire_q q vss 2f $ 10 um to the cell edge
.ends
