* stand-in lock window whose clear is low for exactly {clear} after 2.3 ns
.subckt pll_lockwin up dn ref late vdd vss
vclear clr vss pulse(1.8 0 2.3n 10p 10p {clear} 100n)
rlate late vss 100k
.ends pll_lockwin
