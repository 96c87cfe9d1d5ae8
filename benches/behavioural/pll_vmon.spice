.subckt pll_vmon vctrl vtap_lo vtap_hi ref vhi vlo vdd vss
bhi vhi vss v = v(vdd,vss)*u(v(vctrl,vtap_hi))
blo vlo vss v = v(vdd,vss)*u(v(vtap_lo,vctrl))
rref ref vss 1g
.ends
