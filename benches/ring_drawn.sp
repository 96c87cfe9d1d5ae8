drawn ring, fastest band at the top of the control window, and both end bands at vcal
.include $ROOT/analog/pll_bias.spice
.include $ROOT/analog/pll_vtoi.spice
.include $ROOT/analog/pll_buffer.spice
.include $ROOT/analog/pll_div2.spice
.include $ROOT/build/kitcells/sky130_fd_sc_hd.spice

* supplies
vcore vdd 0 {vdd}
vlogic vddlogic 0 {vdd}
vctrl vctrl 0 dc {vdd/2}
vband band 0 dc {vdd}
vstart bias_start 0 dc 0

* bias and tuning current
xbias vdd 0 vdd nbias pbias vcal vtap_lo vtap_hi vedge_lo vedge_hi pll_bias
xvtoi vctrl nbias bias_start nfix pfix ntail ptail vdd 0 pll_vtoi

* run through a kit buffer
vrunsrc runsrc 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
xrunbuf runsrc 0 0 vddlogic vddlogic run sky130_fd_sc_hd__buf_2

* ring and banks, every bit on one line
xring nfix pfix ntail ptail run p0 p1 p2 vdd 0 pll_ring
xbank0 p0 band band band band band vdd 0 pll_bank
xbank1 p1 band band band band band vdd 0 pll_bank
xbank2 p2 band band band band band vdd 0 pll_bank

* buffer, clock load and divider
xbuffer p0 p1 p2 out vdd 0 pll_buffer
cload out 0 200f
xdivider out run div_q div_qb vdd 0 pll_div2

.control
set num_threads=1
option method=trap
let f_band31_vcal_ghz = 0
let f_band0_vcal_ghz = 0
let f_best = 0

* band 31 at vcal, 50 ps steps (40 a period at 0.5 GHz)
tran 50p 60n 0 50p
meas tran t_first when v(out)={vdd/2} rise=6
meas tran t_last when v(out)={vdd/2} rise=16
let f_band31_vcal_ghz = 10 / (t_last - t_first) / 1e9
destroy all

* band 0 at vcal, then three points at the top of the window, 20 ps steps (50 a period at 1 GHz)
alter vband dc=0
tran 20p 20n 0 20p
meas tran t_first when v(out)={vdd/2} rise=6
meas tran t_last when v(out)={vdd/2} rise=16
let f_band0_vcal_ghz = 10 / (t_last - t_first) / 1e9
destroy all
foreach v 1.05 1.15 1.25
  alter vctrl dc=$v
  tran 20p 20n 0 20p
  meas tran t_first when v(out)={vdd/2} rise=6
  meas tran t_last when v(out)={vdd/2} rise=16
  let f_point = 10 / (t_last - t_first)
  if f_point > f_best
    let f_best = f_point
  end
  destroy all
end
let f_high_ghz = f_best / 1e9
print f_band31_vcal_ghz f_band0_vcal_ghz f_high_ghz
.endc
.end
