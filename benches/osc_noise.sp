pll_vtoi check: relative noise of the ring's total current from nfix, ntail, pfix and ptail
.include header.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_bias.spice
.include ../../../analog/pll_vtoi.spice
.include ../../../build/extracted/pll_ring.spice
.include ../../../build/extracted/pll_bank.spice
.include ../../../analog/pll_buffer.spice
.include ../../../analog/pll_osc.spice

vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* vctrl at vcal, run high
vctrl vctrl 0 dc {0.5*vdd} ac 1
vstart bias_start 0 dc 0
vrun run 0 dc {vdd}
vband band 0 dc 0
xosc vctrl nbias bias_start run band band band band band out vdd 0 pll_osc

* relative current noise, each line weighted by its share of its side
* The gains are set after the operating point. The pmos lines take a negative weight, because
* a rising header gate lowers the current, so noise common to both sides partly cancels.
erel_nfix rel1 0 xosc.nfix 0 0
erel_ntail rel2 rel1 xosc.ntail 0 0
erel_pfix rel3 rel2 xosc.pfix 0 0
erel_ptail rel rel3 xosc.ptail 0 0

.control
set num_threads=1
* the default sparse solver, because klu gives wrong .noise results
option sparse
option numdgt=7
op
let supply = v(vdd)

* line diodes
let gm_nfix = @m.xosc.xvtoi.xnfix_diode.msky130_fd_pr__nfet_01v8[gm]
let gm_ntail = @m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[gm]
let gm_pfix = @m.xosc.xvtoi.xpfix_diode.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_ptail = @m.xosc.xvtoi.xpdiode.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_nfix = abs(@m.xosc.xvtoi.xnfix_diode.msky130_fd_pr__nfet_01v8[id])
let id_ntail = abs(@m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[id])
let id_pfix = abs(@m.xosc.xvtoi.xpfix_diode.msky130_fd_pr__pfet_01v8_lvt[id])
let id_ptail = abs(@m.xosc.xvtoi.xpdiode.msky130_fd_pr__pfet_01v8_lvt[id])
print gm_nfix gm_ntail gm_pfix gm_ptail id_nfix id_ntail id_pfix id_ptail

* weights
* The fixed headers and footers are 7 times their diode and the tuning ones 3 times. Each side
* sets half of the period, so its relative current counts half.
let n_total = 7*id_nfix + 3*id_ntail
let p_total = 7*id_pfix + 3*id_ptail
let w_nfix = 0.5*7*gm_nfix/n_total
let w_ntail = 0.5*3*gm_ntail/n_total
let w_pfix = -0.5*7*gm_pfix/p_total
let w_ptail = -0.5*3*gm_ptail/p_total
print w_nfix w_ntail w_pfix w_ptail
if n_total <= 0 or p_total <= 0 or w_nfix <= 0 or w_ntail <= 0 or w_pfix >= 0 or w_ptail >= 0
  echo error: line diodes carry no current
  quit 1
end

* all four lines
alter @erel_nfix[gain] = op1.w_nfix
alter @erel_ntail[gain] = op1.w_ntail
alter @erel_pfix[gain] = op1.w_pfix
alter @erel_ptail[gain] = op1.w_ptail
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let relative_100k_db = 20*log10(onoise_spectrum[0])
let relative_1m_db = 20*log10(onoise_spectrum[1])
print relative_100k_db relative_1m_db

* limits from the jitter budget: -137 db/hz at 1 mhz alone gives 12 ps, -149 db/hz gives the 3 ps goal
let pass_12ps = relative_1m_db le -137
let pass_3ps = relative_1m_db le -149
print pass_12ps pass_3ps

* each line alone
alter @erel_ntail[gain] = 0
alter @erel_pfix[gain] = 0
alter @erel_ptail[gain] = 0
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let nfix_1m_db = 20*log10(onoise_spectrum[1])
print nfix_1m_db
alter @erel_nfix[gain] = 0
alter @erel_ntail[gain] = op1.w_ntail
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let ntail_1m_db = 20*log10(onoise_spectrum[1])
print ntail_1m_db
alter @erel_ntail[gain] = 0
alter @erel_pfix[gain] = op1.w_pfix
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let pfix_1m_db = 20*log10(onoise_spectrum[1])
print pfix_1m_db
alter @erel_pfix[gain] = 0
alter @erel_ptail[gain] = op1.w_ptail
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let ptail_1m_db = 20*log10(onoise_spectrum[1])
print ptail_1m_db

* nbias filter shorted, as during bias start
alter @erel_nfix[gain] = op1.w_nfix
alter @erel_ntail[gain] = op1.w_ntail
alter @erel_pfix[gain] = op1.w_pfix
alter vstart dc = $&op1.supply
noise v(rel) vctrl dec 1 100k 1meg
setplot previous
let start_1m_db = 20*log10(onoise_spectrum[1])
print start_1m_db
.endc
.end
