pll_cp_amp check: offset, step, pump pulses and preset slewing
.include header.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_cp_amp.spice
.include ../../../analog/pll_filter.spice

* supplies, one per amplifier so that power is read per instance
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vddp vddp 0 {vdd}

* 10 ua bias diodes as in pll_bias
ibias vdd nbias 10u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp vdd nbiasp 10u
xdiodep nbiasp nbiasp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder taps at 0.3, 0.5 and 0.7 of vdd
vtlo vedge_lo 0 {0.3*vdd}
vtcal vcal 0 {0.5*vdd}
vthi vedge_hi 0 {0.7*vdd}

* controls through kit buffers
vlow low 0 0
vpre_src pre_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd} 350n {vdd} 350.1n 0
+ 450n 0 450.1n {vdd} 650n {vdd} 650.1n 0 750n 0 750.1n {vdd} 950n {vdd} 950.1n 0
+ 1050n 0 1050.1n {vdd} 1250n {vdd} 1250.1n 0)
vs0_src s0_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 1050n 0 1050.1n {vdd})
vs1_src s1_src 0 pwl(0 0 450n 0 450.1n {vdd} 750n {vdd} 750.1n 0)
xbpre pre_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
xbs0 s0_src 0 0 vdd vdd vsel0 sky130_fd_sc_hd__buf_1
xbs1 s1_src 0 0 vdd vdd vsel1 sky130_fd_sc_hd__buf_1

* preset slewing of the filter, vctrl and out are one net as in the core
xampp out vcal vedge_lo vedge_hi vsel0 vsel1 preset nbiasp idle out mid vddp 0 pll_cp_amp
xfilp out mid idle 0 pll_filter

* normal mode at the window ends and centre, vctrl held by a source
va1 vc1 0 dc 0.45 pwl(0 0.45 100n 0.45 100.1n 0.46)
va2 vc2 0 dc 0.9 pwl(0 0.9 100n 0.9 100.1n 0.91)
va3 vc3 0 dc 1.25 pwl(0 1.25 100n 1.25 100.1n 1.26)
xamp1 vc1 vcal vedge_lo vedge_hi low low low nbias idle1 vc1 mid1 vdd1 0 pll_cp_amp
xamp2 vc2 vcal vedge_lo vedge_hi low low low nbias idle2 vc2 mid2 vdd2 0 pll_cp_amp
xamp3 vc3 vcal vedge_lo vedge_hi low low low nbias idle3 vc3 mid3 vdd3 0 pll_cp_amp
xfil1 vc1 mid1 idle1 0 pll_filter
xfil2 vc2 mid2 idle2 0 pll_filter
xfil3 vc3 mid3 idle3 0 pll_filter

* pump pulses of 100 ua into each idle node
ipn vdd pn 100u
xpn pn pn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ipp pp 0 100u
xpp pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vdn_src dn_src 0 pwl(0 0 300n 0 300.05n {vdd} 300.35n {vdd} 300.4n 0 500n 0 500.05n {vdd} 500.15n {vdd} 500.2n 0)
vup_src up_src 0 pwl(0 {vdd} 400n {vdd} 400.05n 0 400.35n 0 400.4n {vdd} 600n {vdd} 600.05n 0 600.15n 0 600.2n {vdd})
xbdn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbup up_src 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xsk1 sk1 pn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsk2 sk2 pn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsk3 sk3 pn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1 idle1 dn sk1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 idle2 dn sk2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 idle3 dn sk3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr1 sr1 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsr2 sr2 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsr3 sr3 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpw1 idle1 upb sr1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpw2 idle2 upb sr2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpw3 idle3 upb sr3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
option method=trap
option numdgt=7

* offset and leakage over the window
dc va1 0.45 1.25 0.01
let offset = v(idle1) - v(vc1)
let offset_max_mv = 1e3 * vecmax(abs(offset))
let leak_max_pa = 1e12 * vecmax(abs(i(va1)))
print offset_max_mv leak_max_pa
let offset_045_mv = 1e3 * offset[0]
let offset_125_mv = 1e3 * offset[length(offset) - 1]
print offset_045_mv offset_125_mv

* power at the window centre
op
let power_uw = -1e6 * vdd * i(vdd2)
let offset_090_mv = 1e3 * (v(idle2) - v(vc2))
print power_uw offset_090_mv

tran 10p 1.3u 0 50p

* supply power of the presetting amplifier, settled on the low tap
meas tran supply find v(vddp) at=10n
meas tran ipreset avg i(vddp) from=20n to=50n
let preset_power_uw = -1e6 * supply * ipreset
print preset_power_uw

* 10 mv step on vctrl
let overshoot_pct = -100
foreach n 1 2 3
  meas tran final avg v(idle$n) from=250n to=290n
  meas tran peak max v(idle$n) from=100n to=290n
  let over = 100 * (peak - final) / 10m
  if over > overshoot_pct
    let overshoot_pct = over
  end
end
print overshoot_pct

* recovery after each pump pulse, to 10 % of its peak excursion
let recovery_ns = 0
foreach n 1 2 3
  foreach t 300 400 500 600
    let tstart = $t * 1n
    let tbase = tstart - 1n
    let tend = tstart + 95n
    meas tran base find v(idle$n) at=$&tbase
    let dev = abs(v(idle$n) - $&base)
    meas tran peak max dev from=$&tstart to=$&tend
    let rel = dev / $&peak
    meas tran back when rel=0.1 cross=last from=$&tstart to=$&tend
    let rec = 1e9 * (back - tstart)
    if rec > recovery_ns
      let recovery_ns = rec
    end
  end
end
print recovery_ns

* preset slewing of out and mid to within 5 mv of the tap
compose fractions values 0.5 0.7 0.5 0.3
let targets = supply * fractions
compose starts values 150n 450n 750n 1050n
compose slew_ns values 0 0 0 0
foreach k 0 1 2 3
  let tstart = starts[$k]
  let tend = tstart + 199n
  let target = targets[$k]
  foreach node out mid
    let err = abs(v($node) - $&target)
    meas tran left find err at=$&tend
    if left > 5m
      echo "error: $node misses the tap by more than 5 mv"
    end
    meas tran inside when err=5m cross=last from=$&tstart to=$&tend
    let settle = 1e9 * (inside - tstart)
    if settle > slew_ns[$k]
      let slew_ns[$k] = settle
    end
  end
end
let slew_lo_cal_ns = slew_ns[0]
let slew_cal_hi_ns = slew_ns[1]
let slew_hi_cal_ns = slew_ns[2]
let slew_cal_lo_ns = slew_ns[3]
print slew_lo_cal_ns slew_cal_hi_ns slew_hi_cal_ns slew_cal_lo_ns
.endc
.end
