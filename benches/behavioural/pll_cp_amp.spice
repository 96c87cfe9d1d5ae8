.subckt pll_cp_amp vctrl vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle out mid vdd vss
efollow follow vss vctrl vss 1
rfollow follow idle 2k

* preset to the selected tap
btap tap vss v = u(v(vsel1,vss)-0.5*v(vdd,vss)) ? v(vedge_hi,vss) : (u(v(vsel0,vss)-0.5*v(vdd,vss)) ? v(vedge_lo,vss) : v(vcal,vss))
bon on vss v = u(v(preset,vss)-0.5*v(vdd,vss))
sout tap out on vss preset_switch
smid tap mid on vss preset_switch
rnb nbias vss 1g
.model preset_switch sw(vt=0.5 vh=0.1 ron=2k roff=1e13)
.ends
