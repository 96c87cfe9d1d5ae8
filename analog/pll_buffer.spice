.subckt pll_buffer in tap1 tap2 out vdd vss

* taper to the clock load
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small to spare the ring node
xp1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for mobility
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4
xn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ fanout 3.3
xp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ fanout 3.3
xn4 out b3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ fall near 80 ps into 200 ff at 125 c
xp4 out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ rise near 80 ps at both temperature ends

* dummy loads on p1 and p2
xtn1 t1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the first stage
xtp1 t1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the first stage
xun1 u1 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the second stage
xup1 u1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the second stage
xtn2 t2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the first stage
xtp2 t2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the first stage
xun2 u2 t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the second stage
xup2 u2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the second stage
.ends
