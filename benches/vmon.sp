pll_vmon check: trip points and kickback
.include header.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_vmon.spice
.include ../../../analog/pll_filter.spice

.param tap_lo={0.375*vdd} tap_hi={0.625*vdd}
vdd vdd 0 {vdd}

* ladder taps through their source resistance
vlo_src lo_src 0 {tap_lo}
vhi_src hi_src 0 {tap_hi}
xrlo lo_src vtap_lo 0 sky130_fd_pr__res_high_po_0p35 l=20
xrhi hi_src vtap_hi 0 sky130_fd_pr__res_high_po_0p35 l=20

* 50 mhz reference through a kit buffer
vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* vctrl ramps 80 mv across each tap, 0.2 mv a reference cycle
vramp vctrl 0 pwl(0 {tap_lo-0.04} 0.2u {tap_lo-0.04} 8.2u {tap_lo+0.04}
+ 8.3u {tap_hi-0.04} 8.5u {tap_hi-0.04} 16.5u {tap_hi+0.04})
xmon vctrl vtap_lo vtap_hi ref vhi vlo vdd 0 pll_vmon

* kickback onto the filter, vctrl held through 100 kohm
vhold hold 0 {tap_hi}
rhold hold vfilt 100k
xmonk vfilt vtap_lo vtap_hi ref vhik vlok vdd 0 pll_vmon
xfilt vfilt mid idle 0 pll_filter
rholdref hold vbare 100k
xfiltref vbare midref idleref 0 pll_filter

.control
set num_threads=1
option method=trap
option numdgt=7
* keep the step at 20 ps or less, because the latch regenerates in tens of ps at the
* fast corner and coarser steps flip its decisions
tran 10p 16.5u 0 20p

* trip points, where each output changes on the ramp
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran t_lo when v(vlo)=$&half fall=1 from=0.2u to=8.2u
meas tran t_hi when v(vhi)=$&half rise=1 from=8.5u to=16.5u
meas tran trip_lo find v(vctrl) at=t_lo
meas tran trip_hi find v(vctrl) at=t_hi
let offset_lo_mv = 1e3 * (trip_lo - 0.375 * supply)
let offset_hi_mv = 1e3 * (trip_hi - 0.625 * supply)
print trip_lo trip_hi offset_lo_mv offset_hi_mv

* charge drawn from vctrl by both comparators at the clock rise and fall
let qin = -i(vramp)
meas tran q_rise integ qin from=13.000u to=13.010u
meas tran q_fall integ qin from=13.010u to=13.020u
let kick_rise_fc = 1e15 * q_rise
let kick_fall_fc = 1e15 * q_fall
print kick_rise_fc kick_fall_fc

* disturbance on the filter node, against a bare copy of the filter
let kick = v(vfilt) - v(vbare)
meas tran vk_max max kick from=13.000u to=13.020u
meas tran vk_min min kick from=13.000u to=13.020u
let kick_mv = 1e3 * (vk_max - vk_min)
print kick_mv
.endc
.end
