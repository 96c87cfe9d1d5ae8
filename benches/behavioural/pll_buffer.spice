.subckt pll_buffer in tap1 tap2 out vdd vss
bdrive drive vss v = v(vdd,vss)*(0.5 + 0.5*tanh((v(in,vss) - 0.5*v(vdd,vss))/0.05))
rdrive drive out 100
cin in vss 5f
ctap1 tap1 vss 5f
ctap2 tap2 vss 5f
.ends
