.subckt pll_ring nfix pfix ntail ptail run p0 p1 p2 vdd vss

* The inverters stay at the minimum length, because at 0.3 um band 0 misses 1.2 GHz at vcal
* at the slow-cold crossing with the wire load doubled.

* stage 0, stopped by run
xhead_fixed0 h0 pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.12 l=0.35 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers, 7 x the pfix diode
xhead_tune0 h0 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48.96 l=0.7 nf=6 ad=7.099 as=9.466 pd=50.7 ps=67.6 $ 6 tuning fingers at twice the fixed header's length, 3 x the ptail diode
xup0 p0 p2 h0 vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=24 ad=13.05 as=14.14 pd=96.96 ps=105.04 $ pull-up edge balanced against the pull-down at -40 c, 24 fingers of 3.75 to fit the stage column
xdown0 p0 p2 n0 vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=10 ad=5.075 as=6.09 pd=37.9 ps=45.48 $ balances rise and fall, 10 fingers of 3.5 to share a row with the run device
xrun0 n0 run f0 vss sky130_fd_pr__nfet_01v8 w=45.9 l=0.15 nf=10 ad=7.987 as=6.656 pd=58.56 ps=48.8 $ wide so the stop switch costs little speed, 10 fingers of 4.59 to share a row with the pull-down
xfoot_fixed0 f0 nfix vss vss sky130_fd_pr__nfet_01v8 w=57.12 l=0.5 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers at 0.5 um, 7 x the nfix diode
xfoot_tune0 f0 ntail vss vss sky130_fd_pr__nfet_01v8 w=24.48 l=0.5 nf=6 ad=3.55 as=4.733 pd=26.22 ps=34.96 $ 6 tuning fingers, 3 x the ntail diode
xhold0 p0 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls p0 high while stopped

* stage 1
xhead_fixed1 h1 pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.12 l=0.35 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers, 7 x the pfix diode
xhead_tune1 h1 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48.96 l=0.7 nf=6 ad=7.099 as=9.466 pd=50.7 ps=67.6 $ 6 tuning fingers at twice the fixed header's length, 3 x the ptail diode
xup1 p1 p0 h1 vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=24 ad=13.05 as=14.14 pd=96.96 ps=105.04 $ pull-up edge balanced against the pull-down at -40 c, 24 fingers of 3.75 to fit the stage column
xdown1 p1 p0 n1 vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=10 ad=5.075 as=6.09 pd=37.9 ps=45.48 $ balances rise and fall, 10 fingers of 3.5 to share a row with the run device
xrun1 n1 vdd f1 vss sky130_fd_pr__nfet_01v8 w=45.9 l=0.15 nf=10 ad=7.987 as=6.656 pd=58.56 ps=48.8 $ copy of the stop switch, always on, 10 fingers of 4.59 to share a row with the pull-down
xfoot_fixed1 f1 nfix vss vss sky130_fd_pr__nfet_01v8 w=57.12 l=0.5 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers at 0.5 um, 7 x the nfix diode
xfoot_tune1 f1 ntail vss vss sky130_fd_pr__nfet_01v8 w=24.48 l=0.5 nf=6 ad=3.55 as=4.733 pd=26.22 ps=34.96 $ 6 tuning fingers, 3 x the ntail diode
xhold1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold device

* stage 2
xhead_fixed2 h2 pfix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=57.12 l=0.35 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers, 7 x the pfix diode
xhead_tune2 h2 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48.96 l=0.7 nf=6 ad=7.099 as=9.466 pd=50.7 ps=67.6 $ 6 tuning fingers at twice the fixed header's length, 3 x the ptail diode
xup2 p2 p1 h2 vdd sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=24 ad=13.05 as=14.14 pd=96.96 ps=105.04 $ pull-up edge balanced against the pull-down at -40 c, 24 fingers of 3.75 to fit the stage column
xdown2 p2 p1 n2 vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=10 ad=5.075 as=6.09 pd=37.9 ps=45.48 $ balances rise and fall, 10 fingers of 3.5 to share a row with the run device
xrun2 n2 vdd f2 vss sky130_fd_pr__nfet_01v8 w=45.9 l=0.15 nf=10 ad=7.987 as=6.656 pd=58.56 ps=48.8 $ copy of the stop switch, always on, 10 fingers of 4.59 to share a row with the pull-down
xfoot_fixed2 f2 nfix vss vss sky130_fd_pr__nfet_01v8 w=57.12 l=0.5 nf=14 ad=8.282 as=9.466 pd=61.18 ps=69.92 $ 14 fingers at 0.5 um, 7 x the nfix diode
xfoot_tune2 f2 ntail vss vss sky130_fd_pr__nfet_01v8 w=24.48 l=0.5 nf=6 ad=3.55 as=4.733 pd=26.22 ps=34.96 $ 6 tuning fingers, 3 x the ntail diode
xhold2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the hold device
.ends pll_ring
