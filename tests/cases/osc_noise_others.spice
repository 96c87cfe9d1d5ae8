* stand-ins for the other blocks that benches/osc_noise.sp includes, split into their files by the test
.subckt pll_bias vdd vss en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi
rn nbias vss 1k
rp pbias vss 1k
rcal vcal vss 1k
rlo vtap_lo vss 1k
rhi vtap_hi vss 1k
relo vedge_lo vss 1k
rehi vedge_hi vss 1k
.ends
.subckt pll_ring nfix pfix ntail ptail run p0 p1 p2 vdd vss
r0 p0 vss 1k
r1 p1 vss 1k
r2 p2 vss 1k
.ends
.subckt pll_bank node band0 band1 band2 band3 band4 vdd vss
rnode node vss 1meg
.ends
.subckt pll_buffer in tap1 tap2 out vdd vss
rout out vss 1k
.ends
