pll_vtoi check: relative noise of the ring's tail current, nbias filter in and bypassed
.include header.spice
.include ../../../analog/pll_bias.spice
.include ../../../analog/pll_vtoi.spice
.include ../../../analog/pll_ring.spice
.include ../../../analog/pll_bank.spice
.include ../../../analog/pll_buffer.spice
.include ../../../analog/pll_osc.spice

vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* vctrl at vcal, ring stopped; the tail references do not depend on the ring's state
vctrl vctrl 0 dc {0.5*vdd} ac 1
vstart bias_start 0 dc 0
vrun run 0 dc 0
vband band 0 dc 0
xosc vctrl nbias bias_start run band band band band band out vdd 0 pll_osc

.control
set num_threads=1
* the default sparse solver, because klu gives wrong .noise results
option sparse
save all @m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[gm] @m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[id]
op
let gm_over_id = @m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[gm]/@m.xosc.xvtoi.xndiode.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)
print gm_over_id
noise v(xosc.ntail) vctrl dec 1 100k 1meg
setplot noise1
let relative = onoise_spectrum*op1.gm_over_id
let filtered_100k_db = 20*log10(relative[0])
let filtered_1m_db = 20*log10(relative[1])
print filtered_100k_db filtered_1m_db
* pass limit: filter in, at most -125 db/hz at 1 mhz
let noise_pass = filtered_1m_db lt -125
print noise_pass
alter vstart dc=$&op1.supply
noise v(xosc.ntail) vctrl dec 1 100k 1meg
setplot noise3
let relative = onoise_spectrum*op1.gm_over_id
let bypassed_100k_db = 20*log10(relative[0])
let bypassed_1m_db = 20*log10(relative[1])
print bypassed_100k_db bypassed_1m_db
.endc
.end
