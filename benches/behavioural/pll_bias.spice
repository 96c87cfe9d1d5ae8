.subckt pll_bias vdd vss en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi
bnref vdd nbias i = 10u*u(v(en,vss) - 0.5*v(vdd,vss))
xmn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode
bpref pbias vss i = 10u*u(v(en,vss) - 0.5*v(vdd,vss))
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; reference diode

* ladder taps
bcal vcal vss v = 0.5*v(vdd,vss)
btaplo vtap_lo vss v = 0.375*v(vdd,vss)
btaphi vtap_hi vss v = 0.625*v(vdd,vss)
bedgelo vedge_lo vss v = 0.3*v(vdd,vss)
bedgehi vedge_hi vss v = 0.7*v(vdd,vss)
.ends
