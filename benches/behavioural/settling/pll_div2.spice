.subckt pll_div2 in run q qb vdd vss
* frequency in, half of it out, as the oscillator stand-in gives it
bhalf q vss v = 0.5*v(in,vss)
rqb qb vss 1meg
.ends pll_div2
