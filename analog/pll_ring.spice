.subckt pll_ring ntail ptail run p0 p1 p2 vdd vss

* stage 0, stopped by run
xhead0 h0 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x the ptail diode
xup0 p0 p2 h0 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ minimum length, the ring needs the speed
xdown0 p0 p2 n0 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ balances rise and fall
xrun0 n0 run f0 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ wide so the stop switch costs little speed
xfoot0 f0 ntail vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 x the ntail diode
xhold0 p0 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls p0 high while stopped
cwire0 p0 vss 5f $ estimated wire load, 5 ff per ring node until drawn

* stage 1
xhead1 h1 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x the ptail diode
xup1 p1 p0 h1 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ minimum length, the ring needs the speed
xdown1 p1 p0 n1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ balances rise and fall
xrun1 n1 vdd f1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ copy of the stop switch, always on
xfoot1 f1 ntail vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 x the ntail diode
xhold1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold device
cwire1 p1 vss 5f $ estimated wire load, 5 ff per ring node until drawn

* stage 2
xhead2 h2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 x the ptail diode
xup2 p2 p1 h2 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ minimum length, the ring needs the speed
xdown2 p2 p1 n2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ balances rise and fall
xrun2 n2 vdd f2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ copy of the stop switch, always on
xfoot2 f2 ntail vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 x the ntail diode
xhold2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold device
cwire2 p2 vss 5f $ estimated wire load, 5 ff per ring node until drawn
.ends
