.subckt pll_lockwin up dn ref late vdd vss
aadc [up dn] [dup ddn] bridge_in
adiff [dup ddn] ddiff diff_xor
adelay ddiff dlate_in window
aend ddiff dend end_inv
alow dlow low_out
aflop dlate_in dend dlow dlow dlate dlateb flop
adac [dlate] [alate] bridge_out
blate late vss v = v(alate)*v(vdd,vss)
rref ref vss 1g

.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model diff_xor d_xor(rise_delay=1p fall_delay=1p)
.model window d_buffer(rise_delay=700p fall_delay=1p)
.model end_inv d_inverter(rise_delay=1p fall_delay=1p)
.model low_out d_pulldown(load=0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.ends
