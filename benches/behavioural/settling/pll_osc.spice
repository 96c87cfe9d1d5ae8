.subckt pll_osc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss
* clk_out carries the fitted band's frequency, 1 V a GHz, not a waveform, so the run needs no
* time steps at 1.2 GHz; the fit (osc_f0, osc_v0, osc_k1, osc_k2) is set by the deck
bdeviation deviation vss v = v(vctrl,vss) - osc_v0
bstopped stopped vss v = 0.5 - 0.5*tanh((v(run,vss) - 0.5*v(vdd,vss))/0.05)
bfrequency clk_out vss v = 1e-9*(osc_f0 + osc_k1*v(deviation) + osc_k2*v(deviation)*v(deviation))*(1 - v(stopped))
.ends pll_osc
