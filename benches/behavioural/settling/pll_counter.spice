.subckt pll_counter in run sel0 sel1 fb vdd vss
* ratio select
bratio ratio vss v = v(sel1,vss) > 0.5*v(vdd,vss) ? 12 : (v(sel0,vss) > 0.5*v(vdd,vss) ? 10 : 8)

* feedback phase in cycles, 1 V a cycle
* run low holds the phase at fb_start, which the deck fits to the transistor wake latency
bon on vss v = 0.5 + 0.5*tanh((v(run,vss) - 0.5*v(vdd,vss))/0.05)
bphase vss phase i = 1p*(v(on)*1e9*v(in,vss)/v(ratio) + (1 - v(on))*1e9*(fb_start - v(phase)))
cphase phase vss 1p

* rising edge at every whole cycle from the first on, through the counter's own output buffer
bsquare square vss v = v(vdd,vss)*(0.5 + 0.5*tanh(sin(6.283185307*v(phase))/0.1))*(0.5 + 0.5*tanh((v(phase) - 0.75)/0.01))
xfbbuf square vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_2
.ends pll_counter
