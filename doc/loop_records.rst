Loop records
============

The loop bench of sign-off runs the whole pll_core on transistors at N = 24
and 1.2 GHz. The whole loop run takes 100 reference cycles from the preset
band with the filter at the core's lock voltage and fb leading by 2 ns. The
transistor run then takes ten reference cycles started in lock, and leads
and lags fb. Lock is counted from late as the logic samples it. The whole
loop takes 15 to 16 minutes of CPU a corner on a quiet machine, under the
30 minutes past which the specification puts two runs in its place.

The settling run on rate stand-ins is built (``make loop-settling``) but is
not used in sign-off yet. On the re-sized oscillator group it settled in 47
cycles at slow, with a 249 ps overshoot, where the whole transistor loop
settles in 29 cycles with 80 ps, so its fit is not yet faithful enough to
stand in for the transistors.

Settling run
------------

The stand-ins in model/behavioural/settling/ keep the ports and the wiring
of pll_core. They carry frequency rather than a waveform, so the run takes
no time steps at 1.2 GHz and only the detector and pump edges need fine
steps.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Output
   * - pll_osc
     - clk_out at 1 V a GHz, the fitted f(vctrl) of the preset band while
       run is high, 0 V while it is low
   * - pll_div2
     - div_q at half of clk_out
   * - pll_counter
     - fb phase integrated from div_q over 8, 10 or 12 (sel0, sel1), held
       at a fitted start while run is low, with a rising fb edge at each
       whole cycle through a clkbuf_2 of the kit

The fit is made in the same bench run, in this order:

1. The preset band and its lock voltage come from the oscillator bench's
   search on the transistor pll_osc.
2. Three points of that band, at the lock voltage and 40 mV either side,
   give a quadratic f(vctrl).
3. The whole core on transistors, with the pump off and the filter held at
   a trial voltage, gives clk_out's frequency and the wake latency (from
   the reference edge after the wake edge to the first fb edge). Newton
   and secant steps find the core's lock voltage to 2 mV, usually in two
   runs. The latency is moved to 1.2 GHz by the difference of 24 periods.
4. The quadratic is scaled to the core's frequency at the last voltage
   run, because the oscillator bench has its own bias generator, supply
   and loads, not those of the core. The scaled fit must reach 1.2 GHz within
   13 mV of the core's lock voltage.
5. A short run of the settling deck measures the stand-ins' own latency,
   and the start phase is moved so that it equals the core's.

The reference edges after the wake edge are then moved by 2 ns plus the
latency, and the run fails unless the first phase error is -2.00 ns within
50 ps. The settling deck sets chgtol = 1e-15 and trtol = 1 with steps of
100 ps at most. Without these options the edges fall on the time steps.

Lock is counted as the logic reads it. Late, up and dn each go through a
kit flop clocked on the falling edge of ref_clk, and the three are read
15 ns after each rising reference edge. A cycle with any of them high is
out of lock, and lock_cycles is the number of cycles at the end of the run
with all three low. Settling and static error come from the edge times of
ref_clk and fb at the core's ports. The final value is the mean error of
cycles 91 to 100, and settle_cycles is the number of cycles until the error
stays within 100 ps of it.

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

The figures below come from the sign-off run of ``.ci/run`` on a clean
clone of commit 09acf48, on the schematic netlists. The rows lock,
settling and static_error take the whole loop run, and power and the
project rows loop_count_min, loop_count_max and loop_correction_sign the
transistor run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - slow
     - fast
   * - lock_cycles
     - whole loop
     - 96
     - 94
     - 97
   * - settle_cycles
     - whole loop
     - 25
     - 29
     - 20
   * - static_error_ps
     - whole loop
     - 29.1
     - 51.8
     - 15.5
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
   * - CPU of fits, whole loop, transistor run (s)
     - all
     - 99, 1196, 130
     - 94, 1114, 130
     - 211, 1300, 137

The whole loop of the loop bench is the run that ``make loop`` makes, so
these are also the recorded figures of the whole transistor loop at the
three corners for this commit.

Settling run before the oscillator group was re-sized
-----------------------------------------------------

The figures below are from the schematic netlists. They come from
``signoff sim signoff/pll.toml loop --corner CORNER``, at tt and slow on
commit 9b30985 and at fast on 448fc06, which adds only the start retry
described in the design failure notes. The fast run's second core run
and its transistor run started 0.3 mV above the voltage asked for. The
model_agreement row has no figure because the real-number model is not
built, so each run ended with signoff's non-zero status for that row
alone.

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
     - 96
     - 97
   * - settle_cycles
     - settling
     - 31
     - 39
     - 20
   * - static_error_ps
     - settling
     - 18.8
     - 10.5
     - 12.6
   * - first_error_ps
     - settling
     - -2000.0
     - -2001.4
     - -2000.2
   * - power_mw
     - transistor
     - 4.27
     - 3.86
     - 4.82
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
     - -3.75, +7.59
     - -4.52, +8.33
     - -2.72, +5.62
   * - transistor_first_error_ps
     - transistor
     - -0.81
     - -0.05
     - -0.37
   * - band, icp code
     - fits
     - 6, 6
     - 4, 6
     - 9, 7
   * - core lock voltage (V)
     - fits
     - 0.9154
     - 0.7742
     - 0.9699
   * - oscillator bench lock voltage (V)
     - fits
     - 0.9079
     - 0.8046
     - 0.9662
   * - wake latency (ps)
     - fits
     - 1276
     - 1719
     - 998

The stand-ins' lock voltage equals the core's to 0.1 mV at every corner.
Settling at slow is 39 cycles against a limit of 40. The whole transistor
loop of 401790c settled in 26 cycles at slow, but the oscillator group has
changed since, and the whole loop has not been run on this commit at slow.

CPU time
--------

The CPU seconds below are those of ngspice in the same runs, on a machine
shared with other work (load 4 to 8 on 8 cores). The fits include the
oscillator bench's band search and lock voltage, the three tuning points,
the core runs and the stand-ins' latency run. The fast run's fits include
the failed start of its second core run.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - slow
     - fast
   * - fits
     - 107
     - 99
     - 147
   * - settling run
     - 215
     - 204
     - 210
   * - transistor run
     - 131
     - 120
     - 165
   * - whole bench (user time of signoff sim)
     - 453
     - 423
     - 522


Whole transistor loop
---------------------

``make loop CORNER=tt`` (or slow, fast) runs the whole pll_core on
transistors for 100 cycles from the preset band and a 2 ns error, with the
same fits, and draws doc/lock_transient_CORNER.png. It needs 15 to 16
minutes of CPU a corner on a quiet machine and up to three times that on a
busy one. It exits non-zero when a simulation or a
measurement fails or the loop does not settle, and the plot step refuses
a run folder whose result file is missing or does not say pass.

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

