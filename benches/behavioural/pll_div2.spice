.subckt pll_div2 in run q qb vdd vss
aadc [in run] [din drun] bridge_in
astop drun dstop stop_inv
alow dlow low_out
aflop dqb din dstop dlow dq dqb flop
adac [dq dqb] [aq aqb] bridge_out
bq q vss v = v(aq)*v(vdd,vss)
bqb qb vss v = v(aqb)*v(vdd,vss)

.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.model stop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model low_out d_pulldown(load=0)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.ends
