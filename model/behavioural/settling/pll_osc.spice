.subckt pll_osc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss
* clk_out carries the fitted band's frequency, 1 V a GHz, not a waveform, so the run needs no
* time steps at 1.2 GHz; the fit (osc_f0, osc_v0, osc_k1, osc_k2) is set by the deck
bdeviation deviation vss v = v(vctrl,vss) - osc_v0
bstopped stopped vss v = 0.5 - 0.5*tanh((v(run,vss) - 0.5*v(vdd,vss))/0.05)

* drift after run, as fitted on the transistor ring (osc_a1, osc_tau1, osc_a2, osc_tau2)
* both states sit at 0 while run is low and rise towards 1 once it is high
bdrift1 vss drift1 i = 1p*((1 - v(stopped))*(1 - v(drift1))/osc_tau1 - v(stopped)*1e9*v(drift1))
cdrift1 drift1 vss 1p
bdrift2 vss drift2 i = 1p*((1 - v(stopped))*(1 - v(drift2))/osc_tau2 - v(stopped)*1e9*v(drift2))
cdrift2 drift2 vss 1p

bfrequency clk_out vss v = 1e-9*(osc_f0 + osc_k1*v(deviation) + osc_k2*v(deviation)*v(deviation)
+ + osc_a1*v(drift1) + osc_a2*v(drift2))*(1 - v(stopped))
.ends pll_osc
