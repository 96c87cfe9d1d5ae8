divider chain check: first feedback edge after run and top toggle rate

.include header.spice
.include ring_top.spice
.include ../../kitcells/sky130_fd_sc_hd.spice
.include ../../../analog/pll_div2.spice
.include ../../../analog/pll_counter.spice

* the count runs at 600 mhz, because at the slow corner the delay from the
* last input edge to fb passes one 1.2 ghz period and the edge count would be off by one
.param fclk=0.6g
.param per={1/fclk}
.param half={vdd/2}

* the runaway chains run at the ring's top at this corner (band 0, vctrl at vdd, extracted ring) and
* 1.6 times above it. The margin covers the schematic ring, about 1.2 times faster than the extracted
* one, and puts the fast corner's runaway case at 3.58 ghz.
.param ftop={ring_top}
.param frun={1.6*ring_top}

* supplies, one for each chain
vsup vdd 0 {vdd}
vs16 vdd16 0 {vdd}
vs20 vdd20 0 {vdd}
vs24 vdd24 0 {vdd}
vslow vddslow 0 {vdd}
vfast vddfast 0 {vdd}
vsel1 one 0 {vdd}

* clocks and run through kit buffers
* run rises half a period before the fifth clock edge at the divider input
vck cks 0 pulse(0 {vdd} {per/2} 40p 40p {per/2-40p} {per})
vctop ckstop 0 pulse(0 {vdd} {1/ftop/2} 30p 30p {1/ftop/2-30p} {1/ftop})
vcrun cksrun 0 pulse(0 {vdd} {1/frun/2} 30p 30p {1/frun/2-30p} {1/frun})
vrun runs 0 pwl(0 0 {4*per} 0 {4*per+40p} {vdd})
xbrun runs 0 0 vdd vdd run sky130_fd_sc_hd__buf_4

* divide by 16, 20 and 24
xb16 cks 0 0 vdd vdd c16 sky130_fd_sc_hd__buf_4
xd16 c16 run q16 qb16 vdd16 0 pll_div2
xc16 q16 run 0 0 fb16 vdd16 0 pll_counter
xl16 fb16 vdd run 0 0 vdd vdd l16 sky130_fd_sc_hd__dfrtp_1

xb20 cks 0 0 vdd vdd c20 sky130_fd_sc_hd__buf_4
xd20 c20 run q20 qb20 vdd20 0 pll_div2
xc20 q20 run one 0 fb20 vdd20 0 pll_counter
xl20 fb20 vdd run 0 0 vdd vdd l20 sky130_fd_sc_hd__dfrtp_1

xb24 cks 0 0 vdd vdd c24 sky130_fd_sc_hd__buf_4
xd24 c24 run q24 qb24 vdd24 0 pll_div2
xc24 q24 run 0 one fb24 vdd24 0 pll_counter
xl24 fb24 vdd run 0 0 vdd vdd l24 sky130_fd_sc_hd__dfrtp_1

* runaway, divide by 16 at the ring's top and past it
xbs ckstop 0 0 vdd vdd cslow sky130_fd_sc_hd__buf_4
xds cslow run qs qbs vddslow 0 pll_div2
xcs qs run 0 0 fbs vddslow 0 pll_counter
xls fbs vdd run 0 0 vdd vdd ls sky130_fd_sc_hd__dfrtp_1

xbf cksrun 0 0 vdd vdd cfast sky130_fd_sc_hd__buf_4
xdf cfast run qf qbf vddfast 0 pll_div2
xcf qf run 0 0 fbf vddfast 0 pll_counter
xlf fbf vdd run 0 0 vdd vdd lf sky130_fd_sc_hd__dfrtp_1

.tran 5p 92n

.control
set num_threads=1
option method=trap
run

* edges
let half = 0.5*v(vdd)[0]
meas tran trun when v(run)=$&half rise=1
meas tran te16 when v(c16)=$&half rise=5
meas tran te20 when v(c20)=$&half rise=5
meas tran te24 when v(c24)=$&half rise=5
meas tran tf16a when v(fb16)=$&half rise=1
meas tran tf16b when v(fb16)=$&half rise=2
meas tran tf20a when v(fb20)=$&half rise=1
meas tran tf20b when v(fb20)=$&half rise=2
meas tran tf24a when v(fb24)=$&half rise=1
meas tran tf24b when v(fb24)=$&half rise=2
meas tran tsa when v(fbs)=$&half rise=2
meas tran tsb when v(fbs)=$&half rise=6
meas tran tfa when v(fbf)=$&half rise=2
meas tran tfb when v(fbf)=$&half rise=6
meas tran tsin_a when v(cslow)=$&half rise=20
meas tran tsin_b when v(cslow)=$&half rise=84
meas tran tfin_a when v(cfast)=$&half rise=20
meas tran tfin_b when v(cfast)=$&half rise=84
meas tran fb_reset_max max v(fb24) from=0.5n to=3n

* power of the n = 24 chain over two feedback periods
meas tran i24 avg i(vs24) from=12n to=92n

* input edges from the first one after run to the first fb edge; valid while the latency is under a period
let per = 1/0.6e9
let edges_n16 = floor((tf16a - te16)/per) + 1
let edges_n20 = floor((tf20a - te20)/per) + 1
let edges_n24 = floor((tf24a - te24)/per) + 1
let latency_n16_ps = (tf16a - te16 - (edges_n16 - 1)*per)*1e12
let latency_n24_ps = (tf24a - te24 - (edges_n24 - 1)*per)*1e12
let period_n16 = (tf16b - tf16a)/per
let period_n20 = (tf20b - tf20a)/per
let period_n24 = (tf24b - tf24a)/per
let first_n24_periods = (tf24a - trun)/per

* four feedback periods of the runaway chains over 64 input periods, 1 when every edge is counted
let top_ghz = 64/(tsin_b - tsin_a)*1e-9
let runaway_ghz = 64/(tfin_b - tfin_a)*1e-9
let toggle_top = (tsb - tsa)/(tsin_b - tsin_a)
let toggle_runaway = (tfb - tfa)/(tfin_b - tfin_a)
let power_n24_600mhz_uw = -i24*2*half*1e6
print edges_n16 edges_n20 edges_n24 latency_n16_ps latency_n24_ps
print period_n16 period_n20 period_n24 first_n24_periods
print top_ghz runaway_ghz toggle_top toggle_runaway power_n24_600mhz_uw fb_reset_max

* verdicts
if edges_n16 <> 16 or edges_n20 <> 20 or edges_n24 <> 24
  echo "error: the first fb edge does not come after exactly n input edges"
end
if abs(period_n16 - 16) > 0.01 or abs(period_n20 - 20) > 0.01 or abs(period_n24 - 24) > 0.01
  echo "error: the fb period is not n input periods"
end
if abs(toggle_top - 1) > 0.01 or abs(toggle_runaway - 1) > 0.01
  echo "error: a runaway chain misses input edges"
end
.endc
.end
