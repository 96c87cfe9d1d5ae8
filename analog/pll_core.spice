.subckt pll_core ref_clk run_req bias_en bias_start cp_en preset vsel0 vsel1 icp0 icp1 icp2 icp3
+ band0 band1 band2 band3 band4 sel0 sel1 clk_out fb up dn late vhi vlo vctrl vdd vss

* phase-aligned wake
xwake ref_clk run_req vdd vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1

* bias
xbias vdd vss bias_en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* detector and lock window
xpfd ref_clk fb run up upb dn dnb vdd vss pll_pfd
xlockwin up dn ref_clk late vdd vss pll_lockwin

* pump, idle amplifier and filter
xcp up upb dn dnb cp_en icp0 icp1 icp2 icp3 nbias pbias idle vctrl vdd vss pll_cp
xamp vctrl vcal vedge_lo vedge_hi vsel0 vsel1 preset nbias idle vctrl mid vdd vss pll_cp_amp
xfilter vctrl mid idle vss pll_filter

* oscillator
xosc vctrl nbias bias_start run band0 band1 band2 band3 band4 clk_out vdd vss pll_osc

* feedback divider
xdiv2 clk_out run div_q div_qb vdd vss pll_div2
xcounter div_q run sel0 sel1 fb vdd vss pll_counter

* window monitor
xvmon vctrl vtap_lo vtap_hi ref_clk vhi vlo vdd vss pll_vmon

* estimated wire loads until drawn
* clock nets at 0.2 ff/um of metal2 with neighbours
cwire_clk_out clk_out vss 12f $ 60 um from the buffer to the divider input
cwire_div_q div_q vss 8f $ 40 um from the divider to the counter
cwire_run run vss 20f
cwire_vctrl vctrl vss 30f
cwire_fb fb vss 10f
cwire_nbias nbias vss 20f
.ends
