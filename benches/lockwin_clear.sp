pll_lockwin check: the window's clear against the shortest clear that resets its flag flop
.include header.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_lockwin.spice

.param width=300p
vdd vdd 0 {vdd}

* the window between comparisons, reference through the loop bench's clock buffer
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xbref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vidle idle 0 0
xwin idle idle ref late_window vdd 0 pll_lockwin

* copy of the flag flop, set with d high and then cleared with its clock held high
vck ck_src 0 pwl(0 0 1n 0 1.03n {vdd})
xck1 ck_src 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_1
xck2 ckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1
vset set_src 0 pwl(0 {vdd} 2n {vdd} 2.03n 0)
xset1 set_src 0 0 vdd vdd setb sky130_fd_sc_hd__inv_1
xset2 setb 0 0 vdd vdd xd sky130_fd_sc_hd__inv_1
xhold xd late 0 0 vdd vdd d sky130_fd_sc_hd__or2_1
vclr clr_src 0 pulse(0 {vdd} 5n 30p 30p {width} 100n)
xclr clr_src vdd 0 0 vdd vdd clr sky130_fd_sc_hd__nand2_1
xflag ck d clr 0 0 vdd vdd late sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
option method=trap
option numdgt=7
option chgtol=1e-15 trtol=1

* values carried from one run to the next are control variables, because vectors stay in their own run
* the window's own clear, low from the first reference edge
tran 5p 4n 0 10p
meas tran supply find v(vdd) at=1n
let half = supply / 2
set half = "$&half"
meas tran window_fall when v(xwin.clr)=$half fall=1 from=2n
meas tran window_rise when v(xwin.clr)=$half rise=1 from=2n
let window_clear_ps = 1e12 * (window_rise - window_fall)
set window_clear_ps = "$&window_clear_ps"

* shortest clear, in 25 ps steps up to 600 ps and coarser above, from which every longer one leaves late low
set need_ps = 0
foreach w 100p 125p 150p 175p 200p 225p 250p 275p 300p 325p 350p 375p 400p 425p 450p 475p 500p 525p 550p 575p 600p 650p 700p 750p 800p 900p 1000p
  alterparam width = $w
  reset
  tran 5p 12n 0 10p
  meas tran set_level find v(late) at=4.5n
  meas tran end_level find v(late) at=11.5n
  meas tran clear_fall when v(clr)=$half fall=1 from=4n
  meas tran clear_rise when v(clr)=$half rise=1 from=4n
  if set_level < $half
    echo error: the flag copy was not set
    quit 1
  end
  if end_level < $half
    if $need_ps = 0
      let width_ps = 1e12 * (clear_rise - clear_fall)
      set need_ps = "$&width_ps"
    end
  else
    set need_ps = 0
  end
end
if $need_ps = 0
  echo error: no swept clear resets the flag copy
  quit 1
end

* limit: 1.3 times the need, to cover the spread between the long-channel chain and the kit's hvt pull-ups
let window_clear_ps = $window_clear_ps
let need_ps = $need_ps
let margin = window_clear_ps / need_ps
let pass_margin = margin ge 1.3
print window_clear_ps need_ps margin pass_margin
if pass_margin = 0
  echo error: the window's clear is under 1.3 times the shortest that resets the flag flop
  quit 1
end
.endc
.end
