* stand-in for pll_bias in the tests of benches/cp_match.sp: vcal set off the sweep's 10 mV grid
.subckt pll_bias vdd vss en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi
vcal vcal vss {vcal}
rn nbias vss 1k
rp pbias vss 1k
rlo vtap_lo vss 1k
rhi vtap_hi vss 1k
relo vedge_lo vss 1k
rehi vedge_hi vss 1k
.ends
