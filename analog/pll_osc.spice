.subckt pll_osc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss

* tuning current
xvtoi vctrl nbias bias_start nfix pfix ntail ptail vdd vss pll_vtoi

* ring and bands
xring nfix pfix ntail ptail run p0 p1 p2 vdd vss pll_ring
xbank0 p0 band0 band1 band2 band3 band4 vdd vss pll_bank
xbank1 p1 band0 band1 band2 band3 band4 vdd vss pll_bank
xbank2 p2 band0 band1 band2 band3 band4 vdd vss pll_bank

* output
xbuffer p0 p1 p2 clk_out vdd vss pll_buffer
.ends pll_osc
