.subckt pll_bank node band0 band1 band2 band3 band4 vss
cfixed node vss 5f
c0 node n0 1.8f
c1 node n1 3.6f
c2 node n2 7.2f
c3 node n3 14.4f
c4 node n4 28.8f
s0 n0 vss band0 vss bank_switch
s1 n1 vss band1 vss bank_switch
s2 n2 vss band2 vss bank_switch
s3 n3 vss band3 vss bank_switch
s4 n4 vss band4 vss bank_switch
.model bank_switch sw(vt=0.9 vh=0.1 ron=50 roff=1e12)
.ends
