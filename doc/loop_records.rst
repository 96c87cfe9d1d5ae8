Loop records
============

The loop bench of sign-off closes the loop at N = 24 and 1.2 GHz in two
runs after its fits. The settling run takes 100 reference cycles on rate
stand-ins of the oscillator and both dividers, every other block on
transistors, from the band and pump code that pll_ctrl's search picks, with
the filter at the core's lock voltage. It is run twice, with fb leading by
2 ns and lagging by 2 ns, and lock_cycles, settle_cycles, static_error_ps
and model_error_pct are taken from the worse of the two. The transistor run then takes ten reference cycles of the
whole core on transistors, started in lock, and leads and lags fb. It gives
power_mw, the cycle counts and the sign of correction. The whole transistor
loop of 100 cycles is kept outside sign-off as ``make loop``.

Settling run
------------

The stand-ins in benches/behavioural/settling/ keep the ports and the wiring
of pll_core. They carry frequency rather than a waveform, so the run takes
no time steps at 1.2 GHz and only the detector and pump edges need fine
steps.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Output
   * - pll_osc
     - clk_out at 1 V a GHz, the fitted f(vctrl) of the band while run is
       high, 0 V while it is low
   * - pll_div2
     - div_q at half of clk_out
   * - pll_counter
     - fb phase integrated from div_q over 8, 10 or 12 (sel0, sel1), held
       at a fitted start while run is low, with a rising fb edge at each
       whole cycle through a clkbuf_2 of the kit

The fit is made in the same bench run, in this order:

1. The model's block fits are measured at the corner, and pll_ctrl's RTL
   makes a cold start around the model on them. The band and pump code it
   runs N = 24 at are the ones the loop bench steps. The band's lock
   voltage comes from the oscillator bench's search on the transistor
   pll_osc.
2. Three points of that band, at the lock voltage and 40 mV either side,
   give a quadratic f(vctrl).
3. The whole core on transistors, with the pump off and the filter held at
   a trial voltage, gives clk_out's frequency and the wake latency (from
   the reference edge after the wake edge to the first fb edge). Newton
   and secant steps find the core's lock voltage to 2 mV, usually in two
   runs. The latency is moved to 1.2 GHz by the difference of 24 periods.
4. The quadratic is scaled to the core's frequency at the last voltage
   run, because the oscillator bench has its own bias generator, supply
   and loads, not those of the core. The scaled fit must reach 1.2 GHz
   within 13 mV of the core's lock voltage.
5. A short run of the settling deck measures the stand-ins' own latency,
   and the start phase is moved so that it equals the core's.

The reference edges after the wake edge are then moved by the latency and
2 ns either way, and each run fails unless its first phase error is
-2.00 ns or +2.00 ns within 50 ps. The model's step of the same sign, band
and code on the same fits gives model_error_pct. The settling deck sets chgtol = 1e-15 and trtol = 1 with steps of
100 ps at most. Without these options the edges fall on the time steps.

Lock is counted as the logic reads it. Late, up and dn each go through a
kit flop clocked on the falling edge of ref_clk, and the three are read
15 ns after each rising reference edge. A cycle with any of them high is
out of lock, and lock_cycles is the number of cycles at the end of the run
with all three low. Settling and static error come from the edge times of
ref_clk and fb at the core's ports. The final value is the mean error of
cycles 91 to 100, and settle_cycles is the number of cycles until the error
stays within 100 ps of it. The errors of every cycle are written to
loop_errors.csv in the settling folder of the run.

Oscillator drift after run
--------------------------

At a fixed vctrl the transistor oscillator group speeds up after run by a
few MHz over the first microseconds. At slow it is 1.0 MHz after 90 ns,
2.0 MHz after 250 ns, 3.0 MHz after 810 ns and 3.8 MHz after 2 us, from the
oscillator bench at band 5 and 0.9176 V. A run of the whole core with the
pump off and the filter at 0.9291 V gave 2.1 MHz after 290 ns, while nbias,
pbias, vcal, the filtered bias and the tail nodes of the V-I converter
stayed within 0.1 mV of their values at run. The drift is therefore in the
ring group itself. The fits of the tuning curve and of the core's lock
voltage count edges within 40 ns of run and so see almost none of it. The
slow node was later found in the banks' off plates, which the first edges
after run drove below vss. They are now tied to their ring node, as the
section Drift after run of the oscillator group records describes. The
loop bench's drift fit of the split-tail oscillator gives -0.07, -0.12 and -0.08 MHz
at 2 us after run at tt, slow and fast (sign-off run of ec14384).

For the loop the drift acts as a frequency ramp that pulls fb earlier. In
the whole transistor loop at slow the frequency of each fb period, less
the stand-in's f(vctrl) at that period's mean vctrl, rose from 0.5 MHz in
cycle 4 to 1.9 MHz in cycle 13, 3.0 MHz in cycle 40 and 3.7 MHz in cycle
97, in line with the oscillator bench. The same figure of the settling run
without the drift stayed within 0.1 MHz of zero. The ramp cuts the
overshoot of the step response, and the type-2 loop holds a static error
against it, which is why the whole loop at slow settles sooner and holds
a larger static error than the stand-ins did without it. The stand-in now
carried the drift as two first-order states fitted on a 2 us run of the
oscillator group, until the split tail and the tied off plates took the
drift out of the ring: the fit gave -0.018, +0.004 and +0.123 MHz at 2 us
at tt, slow and fast in the sign-off run of b93bd50, at most 0.01 % of
1.2 GHz. The loop bench then dropped the drift run and the stand-in's
drift states, which saved about 200 s of CPU a corner. The drift bench
still judges the drift after a wake at every corner (rows drift_after_run
and drift_phase).

Other causes were looked for at slow and not found. The core's own gain between
its two probe voltages, 493 MHz/V, agreed with the scaled fit's within
1 %. The settling run with steps of 16 ps at most and without the chgtol
and trtol options settled in 47 cycles with a 249 ps overshoot, as with
the options and 100 ps steps. One difference is left. In the first cycle
after the step, while the 2 ns dn pulse pulls vctrl 40 mV down, the
transistor oscillator runs 1.9 MHz above the stand-in at the same mean
vctrl, which moves fb by about 30 ps in the whole loop.

The runs at slow are listed below, on the schematic netlists, with the
analog blocks of 09acf48. The whole loop and the first two settling runs
were made with the bench code of 164a604 changed only to save the filter's
integrating node as well and to give the settling deck a netlist without
the transistor divider and counter (without that change, the deck of
``make loop-settling`` holds two definitions of each and its fb never
rises). The core run with
the pump off and the oscillator bench run were made from the decks of
those runs.

.. list-table::
   :header-rows: 1

   * - Run
     - settle_cycles
     - largest error after the step (ps)
     - static_error_ps
     - CPU (s)
   * - whole transistor loop (``make loop CORNER=slow``)
     - 29
     - 79.5
     - 51.8
     - 1381 (loop), 1488 (with fits)
   * - settling run without the drift (``make loop-settling CORNER=slow``)
     - 47
     - 250.3
     - 18.4
     - 424 (with fits)
   * - the same deck with steps of 16 ps and no options
     - 47
     - 248.9
     - 18.4
     - 680 (loop)
   * - core with the pump off, 15 cycles
     - 
     - 
     - 
     - 265
   * - oscillator bench, 2.1 us from run
     - 
     - 
     - 
     - 170
   * - settling run with the drift (``make loop-settling CORNER=slow``, 7e164a5)
     - 30
     - 83.1
     - 52.1
     - 628 (with fits)

Over the 40 cycles after the step the settling run with the drift stays
within 34 ps (1.7 % of the step) of the whole loop, where without the
drift it was 175 ps (8.8 %) away.

Transistor run
--------------

The run starts with the filter at the core's lock voltage and the
reference aligned to the wake latency. Cycles 1 to 3 stay aligned,
cycles 4 to 6 have the reference 300 ps late (fb leads), and cycles 7 to
10 have it 300 ps early (fb lags).

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - count_min, count_max
     - clk_out rising edges in each fb period over the ten cycles
   * - vctrl_lead_mv
     - vctrl 1 ns before the reference edge of cycle 7, less that before
       cycle 4
   * - vctrl_lag_mv
     - vctrl 15 ns after the reference edge of cycle 10, less that before
       cycle 7
   * - correction_sign_ok
     - 1 when the lead moves vctrl against the oscillator's gain and the
       lag with it
   * - power_mw
     - supply power of vdd from the reference edge of cycle 1 to that of
       cycle 10

Results in sign-off
-------------------

The settling-run and transistor-run figures below come from ``signoff sim
signoff/pll.toml loop --corner CORNER`` on commit 7e164a5, on the schematic
netlists, with the three corners run at once. The whole-loop figures beside
them come from the sign-off run of ``.ci/run`` on a clean clone of commit
09acf48, whose analog blocks are those of 7e164a5. The model_agreement row
had no figure in those runs, so each ended with signoff's non-zero status
for that row alone. Every other row of the bench was met at every corner it
names. The loop bench has since also run the model on its corner's block
fits. In the sign-off run of ``.ci/run`` on a clean clone of commit 7e52811
its settling-run figures equal the ones below within 0.1 ps, and
model_error_pct is 3.8, 10.0 and 2.8 % at tt, slow and fast. That bench took
960, 887 and 1231 s a corner, of which the model's fits and step took 166,
149 and 221 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - lock_cycles
     - settling
     - 96
     - 94
     - 97
   * - lock_cycles
     - whole loop, 09acf48
     - 96
     - 94
     - 97
   * - settle_cycles
     - settling
     - 26
     - 30
     - 20
   * - settle_cycles
     - whole loop, 09acf48
     - 25
     - 29
     - 20
   * - static_error_ps
     - settling
     - 27.1
     - 52.9
     - 13.8
   * - static_error_ps
     - whole loop, 09acf48
     - 29.1
     - 51.8
     - 15.5
   * - first_error_ps
     - settling
     - -1999.8
     - -2001.0
     - -2000.2
   * - power_mw
     - transistor
     - 7.38
     - 6.31
     - 8.63
   * - count_min, count_max
     - transistor
     - 24, 24
     - 24, 24
     - 24, 24
   * - correction_sign_ok
     - transistor
     - 1
     - 1
     - 1
   * - vctrl_lead_mv, vctrl_lag_mv
     - transistor
     - -3.61, +7.79
     - -4.12, +7.35
     - -2.38, +5.25
   * - band, icp code
     - fits
     - 8, 6
     - 5, 5
     - 12, 6
   * - core lock voltage (V)
     - fits
     - 0.9465
     - 0.9305
     - 0.9496
   * - wake latency (ps)
     - fits
     - 1615
     - 2129
     - 1273
   * - drift 2 us after run (MHz)
     - fits
     - 1.94
     - 4.08
     - 0.99

The whole transistor loop was also run from this branch, with the command
that ``make loop CORNER=CORNER`` runs (without its plot), on 7e164a5 at tt
and fast and on the bench code of 164a604 at slow. The table compares its
phase error with that of the settling run above, over the 40 cycles after
the step. At fast the first start of the whole loop took its operating
point from a transient start and was run again 0.3 mV lower, and its
fits found a core lock voltage of 0.9465 V where the sign-off run found
0.9496 V. In every case the largest difference falls in the first cycles,
where the transistor oscillator runs faster than the stand-in during the
long dn pulses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - settle_cycles, whole loop
     - 25
     - 29
     - 21
   * - static_error_ps, whole loop
     - 29.0
     - 51.8
     - 15.8
   * - largest error after the step (ps), whole loop
     - 182.8
     - 79.5
     - 231.9
   * - largest error after the step (ps), settling run
     - 179.9
     - 82.5
     - 214.1
   * - largest difference of the two (ps)
     - 40.4 (cycle 2)
     - 36.0 (cycle 3)
     - 44.7 (cycle 2)
   * - CPU of the whole loop (s)
     - 1512
     - 1381
     - 3505 (two starts)

The CPU seconds below are those of ngspice in the same runs, on a machine
shared with other work (load 6 to 9 on 8 cores). The fits include the
oscillator bench's band search and lock voltage, the three tuning points,
the drift run, the core runs and the stand-ins' latency run. The whole
bench is the user time of signoff sim. The 09acf48 run needed 1114 to 1300
s for its whole loop alone.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - fits
     - 318
     - 292
     - 490
   * - settling run
     - 335
     - 319
     - 320
   * - transistor run
     - 226
     - 195
     - 244
   * - whole bench (user time of signoff sim)
     - 877
     - 805
     - 1052

Whole transistor loop
---------------------

``make loop CORNER=tt`` (or slow, fast) runs the whole pll_core on
transistors for 100 cycles from a 2 ns error, with the fits of band, code,
lock voltage and latency, and draws doc/lock_transient_CORNER.png. The band
is the one that pll_ctrl's search picks for 1.2 GHz and the code the one
that its gain calibration sets there, both from the Python copy of the
logic (benches/pllbench/calibration.py) on the oscillator bench's runs of
the raced bands at vcal and of the chosen band at vedge_lo and vedge_hi.
The runs recorded below took the preset band nearest 1.2 GHz at vcal and
its code in the tt table (model/icp_table.csv), and make loop has not been
run since it takes the calibration's code. It needs 15 to 16
minutes of CPU a corner on a quiet machine and up to three times that on a
busy one. It exits non-zero when a simulation or a measurement fails, the
loop does not settle, or a figure misses a loop row of the limits file at
that corner, and the plot step refuses a run folder whose result file is
missing or does not say pass.

One run was made at tt, ``make loop CORNER=tt`` on commit 7edb7de, on the
schematic netlists, with no other simulation of this bench running. It
drew doc/lock_transient_tt.png. The whole loop and the settling run of
9b30985 start from the same band, code, lock voltage and latency.

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole transistor loop
     - Settling run
   * - lock_cycles
     - 96
     - 96
   * - settle_cycles
     - 27
     - 31
   * - static_error_ps
     - 27.4
     - 18.8
   * - power_mw
     - 4.26
     - 4.27 (transistor run)
   * - CPU of the closed loop (s)
     - 882
     - 215

The largest difference of the phase error between the two over the 40
cycles after the step is 4.2 % of the step (83 ps), with the settling run
ahead of the whole loop from the second cycle on. The comparison was made
with the model comparison function of the bench on the two runs' error
files. The whole loop has not been run at slow or fast on this commit.

The whole loop was run again on the re-sized oscillator group, with ``make
loop CORNER=tt`` and ``make loop CORNER=slow`` on the analog blocks of
commit f1ac3e4 (run from a branch with the loop bench of 7edb7de), on the
schematic netlists. ``make loop CORNER=fast`` failed there on the core's
operating point, which the resistor change of 08a8028 mends.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - lock_cycles
     - 96
     - 94
   * - settle_cycles
     - 25
     - 29
   * - static_error_ps
     - 29.0
     - 51.8
   * - power_mw (whole loop, cycles 91 to 100)
     - 7.37
     - 6.29
   * - band, icp code
     - 8, 6
     - 5, 5
   * - CPU of the closed loop (s)
     - 896
     - 818


Whole transistor loop on the drawn ring
---------------------------------------

``make loop CORNER=tt``, ``slow`` and ``fast`` were run on commit c0e2717,
with the ring and its three banks taken from their extraction (capacitance
only) and every other block on its schematic. The three corners ran at
once, on the 8 cores shared with other simulations, so the CPU figures
are those of a loaded machine. Each run exited 0, so every loop row of the
limits file holds on the whole transistor loop at its corner. The tt run
drew doc/lock_transient_tt.png.

An earlier set of these runs on 1bbf47a preset band 4 at tt and band 9 at
fast, one band faster than the sign-off benches, because ngspice ran
outside sign-off without the kit's start-up settings (design failures,
"Whole-loop runs without the kit's start-up settings"). Those figures are
not kept. The whole-loop runs of the earlier sections of this file were
made the same way, on the schematic ring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, icp code
     - 5, 7
     - 1, 6
     - 10, 7
   * - lock_cycles
     - 96
     - 96
     - 96
   * - settle_cycles
     - 28
     - 32
     - 24
   * - static_error_ps
     - 22.8
     - 18.3
     - 19.1
   * - power_mw (cycles 91 to 100)
     - 9.22
     - 7.53
     - 11.14
   * - wake latency (ps)
     - 1703
     - 2266
     - 1306
   * - CPU of the closed loop (s)
     - 2346
     - 2111
     - 2458
   * - CPU of the run with its fits (s)
     - 2548
     - 2322
     - 2690

The model's step and the loop bench's settling run are the ones of the
sign-off run of ec69b1e, which has the same analog blocks, bands and pump
codes. The model bench steps the band and code of the logic's search at
N = 24. The loop bench's settling run has the oscillator and dividers as
rate stand-ins fitted at its corner. All three step +2 ns (fb leading)
from the same preset band and code at each corner.

.. list-table::
   :header-rows: 1

   * - settle_cycles
     - tt
     - slow
     - fast
   * - whole transistor loop (make loop)
     - 28
     - 32
     - 24
   * - loop bench settling run
     - 30
     - 34
     - 25
   * - model bench step (settle_cycles_100)
     - 30
     - 35
     - 26
   * - model against the whole loop (cycles)
     - +2
     - +3
     - +2

The model settles 2 to 3 cycles later than the whole transistor
loop, the side on which the settling row errs safe. The loop bench's
model_agreement row (4.0, 3.6 and 2.3 % of the step at tt, slow and fast
in that run) compares the model with the settling run, whose stand-ins
are fitted from the same data, so the whole loop is the independent check.

CPU of the bench
----------------

The model comparison measures the blocks in the loop bench's own run and
sweeps only as much of the oscillator as the step reads. The step picks
the band nearest 1.2 GHz at vcal and then reads the curve of that band
alone. Every band is therefore still run at vcal, but the grid is swept
only for the end bands and for the shape bands that the preset band's
curve is built from. These are bands 0, 8 and 31 for band 8 at tt, 0, 4, 8
and 31 for band 5 at slow, and 0, 8, 14 and 31 for band 12 at fast. The
preset band's curve is then exactly that of the model bench's six shape
bands, and the first line of the fits file names the bands swept. The
curves of the bands between the swept ones move by up to 0.7 %, and the
step does not read them. The bias settling and the preset slew are still
measured, because the step reads both. pll_bias scales the ring's
frequency by its level, and pll_cp_amp reads the preset current when it
starts. The model bench itself keeps all six shape bands.

The table gives the model figures of ``signoff sim signoff/pll.toml loop
--corner CORNER`` on the schematic netlists. The tt figures before the
change come from the same command on commit 9d3c39d. At slow and fast
the figures before come from the model bench's own fits (all six shape
bands) and the model's step, run from a script on commit 6f60667 and
compared with the settling run of that commit. The settling run did not
change between the two commits. In every case the model's phase error of
each cycle is the same to the 0.001 ps written in model_errors.csv.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - model_error_pct
     - 3.7797
     - 3.7797
     - 10.0056
     - 10.0056
     - 2.7801
     - 2.7801
   * - model_static_error_ps
     - 0.8243
     - 0.8243
     - 8.1389
     - 8.1389
     - 1.1677
     - 1.1677
   * - model_settle_cycles
     - 31
     - 31
     - 48
     - 48
     - 22
     - 22
   * - oscillator points (at vcal, on the grid)
     - 32, 60
     - 32, 30
     - 32, 54
     - 32, 36
     - 32, 54
     - 32, 36

The drift run was left at 50 steps a period and 2.06 us after run. The
table gives the fitted drift of the preset band at its oscillator-bench
lock voltage for three step counts, from the loop bench's drift deck
driven by a script on commit 6f60667. The row of 50 steps at tt comes from
the bench run after the change. The fast corner was not run.

.. list-table::
   :header-rows: 1

   * - Corner, steps a period
     - drift at 0.5 us (MHz)
     - at 1 us (MHz)
     - at 2 us (MHz)
     - fit residual (cycles rms)
     - CPU (s)
   * - tt, 50
     - 1.393
     - 1.677
     - 1.938
     - 0.0003
     - 179
   * - tt, 35
     - 1.320
     - 1.613
     - 1.841
     - 0.0016
     - 126
   * - tt, 25
     - 1.124
     - 1.415
     - 1.704
     - 0.0006
     - 120
   * - slow, 50
     - 2.899
     - 3.514
     - 4.079
     - 0.0010
     - 160
   * - slow, 35
     - 2.722
     - 3.332
     - 3.929
     - 0.0010
     - 129
   * - slow, 25
     - 5.281
     - 6.079
     - 6.857
     - 0.0150
     - 109

Fewer steps save only a fifth to a third of the run, because ngspice's
own step control sets many of the steps around the edges, and they move
the drift at 2 us by 0.10 to 2.8 MHz. A shorter run does not hold either.
Fitted to the rises of its first 1.5 us, the 50-step run at slow gives
4.260 MHz at 2 us instead of 4.079 MHz, and fitted to its first 1 us,
4.441 MHz. At tt the same fits give 1.940 and 1.917 MHz.

The settling run through the 35-step drift, with the same core lock
voltage and latency, moved as below against the bench runs of 6f60667.
At slow its static error moved by more than 1 ps and it settled one cycle
later, so 35 steps would change what the bench judges.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 50 steps
     - tt, 35 steps
     - slow, 50 steps
     - slow, 35 steps
   * - lock_cycles
     - 96
     - 96
     - 94
     - 94
   * - settle_cycles
     - 26
     - 26
     - 30
     - 31
   * - static_error_ps
     - 27.10
     - 26.38
     - 52.87
     - 54.02
   * - model_error_pct
     - 3.78
     - 3.66
     - 10.01
     - 9.69

The preset band search on the oscillator bench and the fits' run of every
band at vcal are both kept. Sharing them would save about 10 s a corner,
and the check that the model steps the loop's own band and code would
then compare one choice with itself.

The CPU seconds below are those of ngspice in ``signoff sim
signoff/pll.toml loop --corner CORNER`` on the schematic netlists, before
(commit 9d3c39d, tt only) and after (commit 6f60667) the change, with two
simulations of this work and those of other work on the machine at once
(load 6 to 9 on 8 cores). The same deck took 319 s in one run and 200 s in
the other, so only the oscillator's point count above is a firm measure of
the saving. The whole bench is the user time of signoff sim. At slow and
fast the model's fits and step before the change come from the script
named above.

.. list-table::
   :header-rows: 1

   * - Part
     - tt before
     - tt after
     - slow after
     - fast after
   * - preset band, lock voltage and tuning fit
     - 344 (with the next two)
     - 18
     - 24
     - 29
   * - drift run
     - 
     - 179
     - 170
     - 167
   * - core lock voltage
     - 
     - 181
     - 186
     - 258
   * - settling run
     - 422
     - 423
     - 384
     - 309
   * - transistor run
     - 319
     - 200
     - 249
     - 224
   * - model's fits and step
     - 203
     - 115
     - 163 (139 before)
     - 173 (216 before)
   * - of which the oscillator curves
     - 
     - 64
     - 89 (89 before)
     - 114 (149 before)
   * - whole bench
     - 1284
     - 1114
     - 1173
     - 1159

Since 43df890 the core's lock voltage comes from one probe when the first Newton
step, on the oscillator bench's slope, is under 15 mV. In the CI run of
b0fdb64 the first steps were 4.2, 11.4 and 3.6 mV at tt, slow and fast, and
the second probe moved the lock voltage by 0.02, 0.02 and 0.09 mV and the
wake latency by 1.0, 2.5 and 1.0 ps. ``signoff sim signoff/pll.toml loop
--corner CORNER -j 1`` on 43df890, schematic, with another simulation
sharing the machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, b0fdb64 CI
     - tt, 43df890
     - slow, b0fdb64 CI
     - slow, 43df890
   * - lock_cycles
     - 96
     - 96
     - 94
     - 94
   * - settle_cycles
     - 26
     - 26
     - 30
     - 31
   * - static_error_ps
     - 27.10
     - 27.00
     - 52.87
     - 52.90
   * - model_error_pct
     - 3.78
     - 3.75
     - 10.01
     - 9.80
   * - core lock CPU (s)
     - 194
     - 49
     - 169
     - 50
   * - whole bench CPU (s)
     - 
     - 887
     - 
     - 831

The slow settling count moved by one cycle with the 2.5 ps of wake latency,
because its cycle 31 lies near the 100 ps bound.
