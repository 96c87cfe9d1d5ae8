.subckt pll_counter in run sel0 sel1 fb vdd vss
aadc [in run sel0 sel1] [din drun ds0 ds1] bridge_in
astop drun dstop stop_inv
alow dlow low_out

* johnson chain
a1 dnext din dlow dstop d1 d1b flop
a2 d1 din dlow dstop d2 d2b flop
a3 d2 din dlow dstop d3 d3b flop
a4 d3 din dlow dstop d4 d4b flop
a5 d4 din dlow dstop d5 d5b flop
a6 d5 din dlow dstop d6 d6b flop

* length select
ans0 ds0 ds0b gate_inv
ans1 ds1 ds1b gate_inv
a16 [ds1b ds0b d4] dtap4 gate_and
a20 [ds1b ds0 d5] dtap5 gate_and
a24 [ds1 d6] dtap6 gate_and
alast [dtap4 dtap5 dtap6] dlast gate_or
anext dlast dnext gate_inv

adac [dnext] [afb] bridge_out
bfb fb vss v = v(afb)*v(vdd,vss)

.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.model stop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model low_out d_pulldown(load=0)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.ends
