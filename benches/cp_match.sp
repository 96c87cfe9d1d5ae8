pll_cp check: up and down current against vctrl at codes 1, 8 and 15, idle at the voltage of out
.include header.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_bias.spice
.include ../../../analog/pll_cp.spice

* in the loop the amplifier holds idle within 1 mV of out; here idle meets the swept source
* through its own ammeter, so that the out ammeters read the output current alone
vsup vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd 0 en nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias

* one swept output, an ammeter for each pump; up held on in the u pumps, dn in the d pumps
vout o 0 0.9
vmu1 o ou1 0
vmd1 o od1 0
vmiu1 o iu1 0
vmid1 o id1 0
vmu8 o ou8 0
vmd8 o od8 0
vmiu8 o iu8 0
vmid8 o id8 0
vmu15 o ou15 0
vmd15 o od15 0
vmiu15 o iu15 0
vmid15 o id15 0
xu1 high low low high en high low low low nbias pbias iu1 ou1 vdd 0 pll_cp
xd1 low high high low en high low low low nbias pbias id1 od1 vdd 0 pll_cp
xu8 high low low high en low low low high nbias pbias iu8 ou8 vdd 0 pll_cp
xd8 low high high low en low low low high nbias pbias id8 od8 vdd 0 pll_cp
xu15 high low low high en high high high high nbias pbias iu15 ou15 vdd 0 pll_cp
xd15 low high high low en high high high high nbias pbias id15 od15 vdd 0 pll_cp

.control
set num_threads=1
option numdgt=7
* the control window of the plan, 0.45 to 1.25 V
dc vout 0.45 1.25 0.01
let vc = v(vcal)[0]
let near = (v(o) ge vc - 0.2) and (v(o) le vc + 0.2)
let mism = 0
let dev_near = 0
let dev_window = 0
foreach k 1 8 15
  let iu = -i(vmu$k)
  let id = i(vmd$k)
  * current at vcal by linear interpolation on the 10 mV grid
  let j = floor((vc - 0.45) / 0.01)
  let f = (vc - 0.45) / 0.01 - j
  let iu0 = iu[j] + f * (iu[j + 1] - iu[j])
  let id0 = id[j] + f * (id[j + 1] - id[j])
  let m = vecmax(abs(id - iu) / iu * near) * 100
  let dn = vecmax(abs(iu / iu0 - 1) * near) * 100
  let dn2 = vecmax(abs(id / id0 - 1) * near) * 100
  let dw = vecmax(abs(iu / iu0 - 1)) * 100
  let dw2 = vecmax(abs(id / id0 - 1)) * 100
  let iu0_ua = iu0 * 1e6
  let id0_ua = id0 * 1e6
  echo code$k up_ua = $&iu0_ua down_ua = $&id0_ua mismatch_pct = $&m
  if m > mism
    let mism = m
  end
  if dn > dev_near
    let dev_near = dn
  end
  if dn2 > dev_near
    let dev_near = dn2
  end
  if dw > dev_window
    let dev_window = dw
  end
  if dw2 > dev_window
    let dev_window = dw2
  end
end
print mism dev_near dev_window
.endc
.end
