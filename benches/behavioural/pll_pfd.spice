.subckt pll_pfd ref fb run up upb dn dnb vdd vss
aadc [ref fb run] [dref dfb drun] bridge_in
ahigh dhigh high_out
alow dlow low_out
aupff dhigh dref dlow dclear dup dupb flop
adnff dhigh dfb dlow dclear ddn ddnb flop

* reset path
aboth [dup ddn] dboth reset_and
astop drun dstop stop_inv
aclear [dboth dstop] dclear clear_or

* outputs scaled to the supply
adac [dup dupb ddn ddnb] [aup aupb adn adnb] bridge_out
bup up vss v = v(aup)*v(vdd,vss)
bupb upb vss v = v(aupb)*v(vdd,vss)
bdn dn vss v = v(adn)*v(vdd,vss)
bdnb dnb vss v = v(adnb)*v(vdd,vss)

.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)
.model high_out d_pullup(load=0)
.model low_out d_pulldown(load=0)
.model flop d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p)
.model reset_and d_and(rise_delay=100p fall_delay=1p)
.model stop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model clear_or d_or(rise_delay=1p fall_delay=1p)
.ends
