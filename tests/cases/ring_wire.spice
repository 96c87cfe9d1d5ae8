.subckt pll_ring ntail ptail run p0 p1 p2 vdd vss
xhead0 h0 ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
cwire0 p0 vss 22f $ estimated until drawn
cwire1 p1 vss 20f
cwire2 p2 vss 26f
.ends pll_ring
