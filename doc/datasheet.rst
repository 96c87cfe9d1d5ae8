Datasheet
=========

The PHY clock PLL is an integer-N charge-pump PLL on SKY130 that multiplies
a 50 MHz reference by N = 16, 20 or 24 to give 800, 1000 or 1200 MHz at
clk_out, which drives 200 fF. It runs from one supply of 1.71 to 1.89 V
between -40 and 125 C. It is built for a memory PHY that changes rate often
and parks the clock between bursts. The loop keeps one searched band code
and one calibrated pump code per ratio, and it wakes phase-aligned by
restarting the ring and the divider together on a reference edge, so a
relock after a short standby is a small phase step. A rate change, a long
standby or a changed band code restarts vctrl at vcal, and the loop then
also pulls in the band's frequency offset there (Modes and sequences).

The IP consists of the analog core pll_core (transistor-level SPICE on the
kit's devices and standard cells) and the control logic pll_ctrl
(synthesisable SystemVerilog on sky130_fd_sc_hd, clocked by the reference).

Block diagram
-------------

::

   pll_ctrl (ref_clk domain): sequencer, band search, gain calibration,
   lock and loss of lock, code tracking, registers
      | run, bias_start, cp_en, preset, vsel, icp, band, sel    ^ up, dn, late, vhi, vlo
      v                                                         |
   run_req -> wake flop (ref_clk) -> run ---------------------+ |
                                                              | |
   ref_clk -+-> pll_pfd -up/dn-> pll_cp -> pll_filter -vctrl-> pll_osc ------> clk_out
            |     ^     +-> pll_lockwin -> late  ^  idle  |  (pll_vtoi, pll_ring,  (200 fF)
            |     |                    pll_cp_amp         |   3 x pll_bank,        |
            |     |                            pll_vmon <-+   pll_buffer)          |
            |     |                            -> vhi, vlo                         |
            |     +------------ fb <- pll_counter (/8, /10, /12) <- pll_div2 <-----+
            +-> pll_vmon clock         pll_bias feeds pump, amplifier, V-I converter, taps

Each block is one file in analog/, and pll_osc and pll_core are the
levels above them. The ring (pll_ring) and its band banks (pll_bank) are
drawn in Magic. The other blocks carry estimated wire loads. Every
simulation takes the kit's standard cells from extractions of the kit's own
cell layouts, with their junction areas and wiring.

Ports
-----

At the boundary of the IP stand ref_clk, rst_n, standby, ratio[1:0], the
register port (addr[4:0], wdata[7:0], we, rdata[7:0]), locked, cal_fail,
clk_out, vdd and vss. The other ports of the two tables below connect
pll_ctrl with pll_core.

Ports of pll_ctrl
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Content
   * - ref_clk
     - in
     - 50 MHz reference, the logic's only clock
   * - rst_n
     - in
     - reset, asserted low asynchronously, released synchronously
   * - standby
     - in
     - standby request, combined with the control register's standby bit
   * - ratio[1:0]
     - in
     - 0, 1 and 2 select N = 16, 20 and 24, and 3 is reserved
   * - addr[4:0], wdata[7:0], we
     - in
     - register write port, written on the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - register read data of addr, one cycle after addr
   * - up, dn, late, vhi, vlo
     - in
     - detector, lock window and window comparators of pll_core
   * - locked
     - out
     - high in the locked mode only
   * - cal_fail
     - out
     - a search ended on an end code whose sign held at the window edge, a
       gain calibration needed a pump code outside 1 to 15, or acquire
       failed twice
   * - bias_start
     - out
     - bypass of the nbias filter during the first part of reset
   * - run
     - out
     - run_req of pll_core, retimed there by the wake flop
   * - cp_en, preset, vsel[1:0]
     - out
     - pump enable, filter preset and its tap (00 vcal, 01 vedge_lo, 10
       vedge_hi)
   * - icp[3:0], band[4:0], sel[1:0]
     - out
     - pump code of the running ratio, band code and divider select

bias_en of pll_core is tied high at the top level, so the bias stays on in
standby.


Ports of pll_core
~~~~~~~~~~~~~~~~~

The analog core's digital inputs come from pll_ctrl, and its outputs up, dn,
late, vhi and vlo return to it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 50 MHz reference, clocks the detector, the wake flop and the monitor
   * - run_req
     - in
     - run request from the logic, retimed to run on the next ref_clk edge
   * - bias_en
     - in
     - enables the bias generator, tied high (the bias stays on in standby)
   * - bias_start
     - in
     - bypasses the nbias filter of the V-I converter while the bias starts,
       high for the first 256 reference cycles of reset
   * - cp_en
     - in
     - enables the pump; low tri-states it
   * - preset, vsel0, vsel1
     - in
     - preset drives both filter nodes to the tap that vsel selects
       (00 vcal, 01 vedge_lo, 10 vedge_hi)
   * - icp0 to icp3
     - in
     - pump current, code times 12.5 uA
   * - band0 to band4
     - in
     - band code, 0 is the fastest band
   * - sel0, sel1
     - in
     - feedback ratio, 00 for N = 16, 01 for 20, 10 for 24
   * - clk_out
     - out
     - output clock, drives 200 fF
   * - fb
     - out
     - divided clock at the detector
   * - up, dn
     - out
     - detector outputs, for the logic's slip check at the falling edge of
       ref_clk
   * - late
     - out
     - set when the last comparison exceeded the lock window
   * - vhi, vlo
     - out
     - vctrl above 0.625 or below 0.375 of vdd, sampled on ref_clk
   * - vctrl
     - analog
     - control voltage, the filter's upper node
   * - vdd, vss
     - supply
     - 1.8 V nominal

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Content
   * - 0x00
     - control
     - 0x00
     - bits 1:0 ratio, bit 2 standby, bit 3 restart (write 1, reads 0),
       bit 4 ratio source
   * - 0x01
     - status
     - 0x00
     - bit 0 locked, bit 1 cal_fail, bits 4:2 mode (read only)
   * - 0x02 to 0x04
     - band code of N = 16, 20 and 24
     - 16
     - bits 4:0, written by the search and by tracking
   * - 0x05 to 0x07
     - pump code of N = 16, 20 and 24
     - 8
     - bits 3:0, written by the gain calibration
   * - 0x08
     - slip count
     - 0x00
     - difference of the last calibration's two counts, two's complement
       (read only)

Unmapped addresses read 0 and ignore writes, and so do writes to the read
only registers. A register write wins over an update from the search,
the calibration or tracking in the same cycle. The pins and the
control register combine as follows:

- Standby is requested while the standby pin or the standby bit is high.
- The ratio comes from the pins while the ratio source bit is 0 and from the
  control register's ratio field while it is 1. A requested ratio of 3 leaves
  the running ratio unchanged.
- Writing 1 to restart starts a new cold search of all three ratios and
  clears cal_fail. A restart written in standby takes effect at the wake.

A write to the band code of the running ratio changes nothing while the
loop runs. The next restart uses it, and because the code then differs from
the running band, that restart goes through the preset path. A pump code
write reaches icp in the next cycle, for the running ratio too, and holds
until the next search of that ratio calibrates it again.

Modes and sequences
-------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - State
     - run
     - cp_en
     - preset
     - Left by
   * - reset
     - 0
     - 0
     - 0
     - 1
     - the end of RESET_CYCLES
   * - search
     - 1
     - per step
     - 0
     - 1
     - the last pending ratio searched and calibrated, then the preset path
   * - acquire
     - 2
     - 1
     - 1 after 2 cycles
     - 0
     - 16 consecutive cycles with late low
   * - locked
     - 3
     - 1
     - 1
     - 0
     - 4 consecutive cycles with late high, standby, rate change
   * - standby
     - 4
     - 0
     - 0
     - 0
     - standby low
   * - preset wake
     - 5
     - 0
     - 0
     - 1
     - 5 cycles when vctrl starts between the taps, otherwise 8 cycles
       with vctrl between the taps

Reset holds bias_start high for BIAS_START_CYCLES, then holds the rest of
RESET_CYCLES with bias_start low. A cold start then searches and calibrates
N = 16, 20 and 24 in turn and acquires the requested ratio through the
preset path, about 2110 cycles (42 us) after reset.

In acquire the pump is enabled two cycles after run, once the wake flop has
passed run to the ring. Lock is counted once the synchronisers have been
flushed. late, and an up or dn seen high at the falling edge of ref, count
as late. After 256 cycles without lock, acquire searches its ratio once more,
and a second time-out sets cal_fail and keeps the loop closed. Loss of lock
searches the running ratio again.

While locked, vhi or vlo held for 64 cycles moves all three band codes one
step toward the centre (vhi to the faster band, vlo to the slower band).
The running band is never changed while locked. Tracking then waits until
a restart has used the new codes.

Standby stops the ring, tri-states the pump and leaves preset low, so the
filter keeps vctrl. On standby low, run rises on the next reference edge
when the wake is short. The wake goes through the preset path when standby
lasted more than 2^16 cycles (STANDBY_CYCLES of pll_ctrl_seq, 1.31 ms),
when the ratio changed, or when the running ratio's band code differs from
the band that the filter last held. 2^16 cycles is the time in which the
pump's off-state leakage at 125 C moves vctrl by 30 mV. vhi and vlo can't
replace the count, because leakage can carry vctrl from one tap to the
other with neither flag set. A rate change in acquire or locked also takes
the preset path. A search interrupted by standby is started again at the
wake for the ratios that it had not finished. A rate change during a
search takes effect when the search ends.

The preset path holds the ring stopped while the amplifier drives both
filter nodes to vcal, and then restarts ring and divider together on a
reference edge. The ring is kept stopped rather than running during the
preset, so that the restart is phase aligned. The amplifier slews the
filter by about 0.05 V a cycle. When vhi and vlo are both low as the preset
begins, vctrl lies within 0.24 V of vcal and the preset lasts 5 cycles.
Otherwise the count of 8 cycles starts only once vhi and vlo are both low,
at most 48 cycles after the preset began, because a filter left at a rail
needs about twice the 0.4 V that 8 cycles give. A change of the ratio
during the preset starts the count again.


While run is low the ring stands still in a fixed state, the divider is held
with fb low and the detector is held in reset. run_req is sampled by a kit
flop on the rising edge of ref_clk, so run rises a clock-to-output delay
after a reference edge. The first fb edge then trails the next reference
edge by the start-up latency of the ring and the divider only, and the loop
starts from a small phase error with no cycle slip. After a short wake the
oscillator starts at its final frequency, because no node of the group holds
a slow charge from standby (rows drift_after_run and drift_phase). Through
the preset path it starts at its band's frequency at vcal instead, and the
loop must pull in that offset as well as the phase, so the time of such a
relock is the figure of rows relock_standby and relock_rate.

Electrical characteristics
--------------------------

The corners are those of the specification.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - slow
     - ss
     - 1.71
     - 125
     - high
   * - fast
     - ff
     - 1.89
     - -40
     - low

Rows whose figure names ss, 1.71 V and -40 C are the slow-cold crossing,
run at the slow corner's devices, supply and passives. Each row is a row of
the sign-off (signoff/pll.toml with its locked limits, and signoff/ring.toml
for the drawn ring). The mark is the sign-off's verdict on the row. A
missed row would stand in the pending list with its reason, and its
attempts in the design failures. The source says what was simulated:

- extracted ring: the ring and its three banks from the sign-off's
  extraction of their layout (capacitance only), every other block on its
  schematic.
- schematic: every block of the bench on its schematic.
- model: the real-number loop model with pll_ctrl's RTL around it, fitted
  in the same run from the blocks' simulations at that corner (the
  oscillator from the extracted ring).
- RTL: pll_ctrl's SystemVerilog in Icarus.
- routed layout: pll_ctrl through the kit's stock OpenROAD flow, timed one
  Liberty corner at a time with the flow's parasitics. The kit's nearest
  Liberty corners stand for slow and fast: ss at 100 C and 1.60 V, and ff
  at -40 C and 1.95 V (Control logic, Stock flow).

Jitter is an estimate, not a simulated figure. ngspice has no periodic
noise analysis and its devices are silent in transient, so the model bench
combines the ring's simulated impulse sensitivity with .noise at the
cycle's bias points and the fitted loop's transfer (Jitter budget).


.. results table, generated by benches/pllbench/results.py (make results); do not edit

Run: .ci/run on a clean clone of 74ed7cf.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
     - Mark
     - Source
     - Bench
   * - **Oscillator**
     -
     -
     -
     -
     -
     -
     -
     -
   * - range_low
     - Lowest frequency of the slowest band
     - at most 0.8 GHz
     - 0.3905
     - 0.3181
     - 0.489
     - met
     - extracted ring
     - vco
   * - range_high
     - Highest frequency of the fastest band
     - at least 1.2 GHz
     - 1.739
     - 1.436
     - 2.158
     - met
     - extracted ring
     - vco
   * - range_high_cold
     - Highest frequency at ss, 1.71 V, -40 C
     - at least 1.2 GHz
     -
     - 1.42
     -
     - met
     - extracted ring
     - vco
   * - range_high_drawn
     - Highest frequency, drawn ring sign-off bench
     - at least 1.2 GHz
     - 1.739
     - 1.436
     - 2.159
     - met
     - extracted ring
     - ring
   * - band_overlap
     - Smallest overlap of adjacent bands
     - at least 10 %
     - 35.38
     - 29.73
     - 39.6
     - met
     - extracted ring
     - vco
   * - band_span
     - Smallest band span
     - at least 22 %
     - 40.98
     - 36.86
     - 44.01
     - met
     - extracted ring
     - vco
   * - bank_ratio
     - Band 0 over band 31 at vcal
     - at least 2.9
     - 3.111
     - 3.258
     - 3.024
     - met
     - extracted ring
     - vco
   * - bank_ratio_cold
     - Band 0 over band 31 at vcal, ss, 1.71 V, -40 C
     - at least 2.9
     -
     - 3.224
     -
     - met
     - extracted ring
     - vco
   * - band_top_at_vcal
     - Band 0 at vcal
     - at least 1.2 GHz
     - 1.558
     - 1.3
     - 1.919
     - met
     - extracted ring
     - vco
   * - band_top_at_vcal_cold
     - Band 0 at vcal, ss, 1.71 V, -40 C
     - at least 1.2 GHz
     -
     - 1.256
     -
     - met
     - extracted ring
     - vco
   * - band_bottom_at_vcal
     - Band 31 at vcal
     - at most 0.8 GHz
     - 0.5008
     - 0.399
     - 0.6347
     - met
     - extracted ring
     - vco
   * - clock_edge
     - clk_out edge into 200 fF
     - at most 100 ps
     - 69.63
     - 83.33
     - 60.03
     - met
     - extracted ring
     - vco
   * - drift_after_run
     - Frequency error from 0.2 us after a wake
     - at most 0.05 %
     - 0.007897
     - 0.00718
     - 0.0009871
     - met
     - extracted ring
     - drift
   * - drift_phase
     - Phase gathered from run to 2 us after a wake
     - at most 0.1 ns
     - 0.02706
     - 0.03031
     - 0.02197
     - met
     - extracted ring
     - drift
   * - **Bias**
     -
     -
     -
     -
     -
     -
     -
     -
   * - bias_flat
     - Bias current over -40 to 125 C, worst deviation
     - at most 5 %
     - 1.269
     - 1.098
     - 1.401
     - met
     - schematic
     - bias
   * - bias_startup
     - Bias start-up after a supply ramp
     - at most 4000 ns
     - 1388
     - 1804
     - 1104
     - met
     - schematic
     - bias
   * - nbias_settle
     - Tail current error at the end of reset
     - at most 1 %
     - 0.02517
     - 0.006693
     - 0.03298
     - met
     - schematic
     - bias
   * - nbias_settle_cold
     - Tail current error at the end of reset, ss, 1.71 V, -40 C
     - at most 1 %
     -
     - 0.5147
     -
     - met
     - schematic
     - bias
   * - **Detector, lock window and pump**
     -
     -
     -
     -
     -
     -
     -
     -
   * - pfd_reset
     - Detector reset pulse, narrower
     - 150 to 300 ps
     - 205.7
     - 267.2
     - 162.9
     - met
     - schematic
     - pfd
   * - pfd_reset_wide
     - Detector reset pulse, wider
     - 150 to 300 ps
     - 206.7
     - 268.2
     - 163.8
     - met
     - schematic
     - pfd
   * - pfd_reset_cold
     - Detector reset pulse, narrower, ss, 1.71 V, -40 C
     - 150 to 300 ps
     -
     - 278
     -
     - met
     - schematic
     - pfd
   * - pfd_reset_wide_cold
     - Detector reset pulse, wider, ss, 1.71 V, -40 C
     - 150 to 300 ps
     -
     - 279.1
     -
     - met
     - schematic
     - pfd
   * - lockwin_early
     - Lock window, fb leading
     - 0.4 to 1 ns
     - 0.5886
     - 0.8636
     - 0.434
     - met
     - schematic
     - lockwin
   * - lockwin_late
     - Lock window, fb lagging
     - 0.4 to 1 ns
     - 0.6269
     - 0.8994
     - 0.4638
     - met
     - schematic
     - lockwin
   * - lockwin_judged
     - Comparisons misjudged by the lock window
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - lockwin
   * - lockwin_clear
     - Comparisons without error read late after a 2 ns one
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic
     - lockwin
   * - pump_slope_up
     - Pump gain, lagging side
     - 95 to 105 %
     - 100.8
     - 102.1
     - 100.2
     - met
     - schematic
     - pump
   * - pump_slope_down
     - Pump gain, leading side
     - 95 to 105 %
     - 103.2
     - 104.5
     - 99.16
     - met
     - schematic
     - pump
   * - static_error_mismatch
     - Static phase error with mismatch, worst of the samples
     - at most 150 ps
     - 41.31
     -
     -
     - met
     - schematic
     - pump
   * - reference_spur
     - Reference spur
     - at most -35 dBc
     - -76.18
     - -84.43
     - -67.77
     - met
     - schematic
     - pump
   * - filter_margin_plan
     - Filter's phase margin at N = 24 in the plan's loop
     - at least 55 deg
     - 62.24
     - 59.91
     - 60.63
     - met
     - schematic
     - filter
   * - **Loop on transistors**
     -
     -
     -
     -
     -
     -
     -
     -
   * - lock_typical
     - Cycles locked at the end of the run, typical
     - at least 16 cycles
     - 96
     -
     -
     - met
     - extracted ring
     - loop
   * - lock
     - Cycles locked at the end of the run, worse step sign
     - at least 16 cycles
     - 96
     - 97
     - 95
     - met
     - extracted ring
     - loop
   * - settling
     - Settling of a 2 ns step to 100 ps, worse sign
     - at most 40 cycles
     - 31
     - 30
     - 30
     - met
     - extracted ring
     - loop
   * - static_error
     - Static phase error, cycles 91 to 100, worse sign
     - at most 150 ps
     - 34.49
     - 39.47
     - 17.99
     - met
     - extracted ring
     - loop
   * - model_agreement
     - Model against the settling run, worse sign
     - at most 20 %
     - 4.375
     - 3.602
     - 3.606
     - met
     - extracted ring
     - loop
   * - loop_count_min
     - Ring periods per reference cycle, fewest
     - exactly 24
     - 24
     - 24
     - 24
     - met
     - extracted ring
     - loop
   * - loop_count_max
     - Ring periods per reference cycle, most
     - exactly 24
     - 24
     - 24
     - 24
     - met
     - extracted ring
     - loop
   * - loop_correction_sign
     - Correction of a 300 ps phase error has the right sign
     - at least 1
     - 1
     - 1
     - 1
     - met
     - extracted ring
     - loop
   * - power
     - Power at 1.2 GHz with 200 fF
     - at most 14 mW
     - 9.258
     -
     -
     - met
     - extracted ring
     - loop
   * - **Loop model**
     -
     -
     -
     -
     -
     -
     -
     -
   * - phase_margin_n16
     - Phase margin at N = 16
     - at least 55 deg
     - 61.72
     - 59.14
     - 60.85
     - met
     - model
     - model
   * - phase_margin_n20
     - Phase margin at N = 20
     - at least 55 deg
     - 61.61
     - 61.55
     - 60.85
     - met
     - model
     - model
   * - phase_margin_n24
     - Phase margin at N = 24
     - at least 55 deg
     - 61.78
     - 60.49
     - 60.86
     - met
     - model
     - model
   * - loop_gain_min
     - Loop gain g, smallest of the three ratios
     - at least 0.9
     - 1.078
     - 1.051
     - 1.048
     - met
     - model
     - model
   * - loop_gain_max
     - Loop gain g, largest of the three ratios
     - at most 1.4
     - 1.103
     - 1.26
     - 1.054
     - met
     - model
     - model
   * - model_margin_low_gain
     - Phase margin at N = 24, g = 0.9
     - at least 55 deg
     - 62.68
     - 63.02
     - 60.83
     - met
     - model
     - model
   * - model_margin_high_gain
     - Phase margin at N = 24, g = 1.4
     - at least 55 deg
     - 59.11
     - 57.41
     - 59.41
     - met
     - model
     - model
   * - model_settling_low_gain
     - Settling at g = 0.9, worse sign
     - at most 40 cycles
     - 37
     - 40
     - 33
     - met
     - model
     - model
   * - model_settling_high_gain
     - Settling at g = 1.4, worse sign
     - at most 40 cycles
     - 26
     - 26
     - 25
     - met
     - model
     - model
   * - model_settling_window
     - Settling against cycles 291 to 300, less that against 191 to 200
     - at most 0 cycles
     - 0
     - 0
     - 0
     - met
     - model
     - model
   * - relock_standby
     - Relock after standby, worst case
     - at most 2 us
     - 0.87
     - 1.17
     - 0.99
     - met
     - model
     - model
   * - relock_standby_stretch
     - Relock after standby, stretch figure
     - at most 1 us
     - 0.87
     - 1.17
     - 0.99
     - missed, stretch
     - model
     - model
   * - relock_rate
     - Relock after a rate change, worst pair
     - at most 2 us
     - 0.91
     - 1.09
     - 1.03
     - met
     - model
     - model
   * - relock_rate_stretch
     - Relock after a rate change, stretch figure
     - at most 1 us
     - 0.91
     - 1.09
     - 1.03
     - missed, stretch
     - model
     - model
   * - cold_start
     - Ratios locked after a cold start
     - at least 3 ratios
     - 3
     - 3
     - 3
     - met
     - model
     - model
   * - model_bias_wait
     - Bias shortfall when the first search starts
     - at most 1 %
     - 0.0001
     - 0
     - 0
     - met
     - model
     - model
   * - jitter
     - Integrated jitter, 10 kHz to 25 MHz at 1.2 GHz
     - at most 12 ps
     - 6.378
     - 5.491
     - 8.082
     - estimate
     - model
     - model
   * - **Control logic**
     -
     -
     -
     -
     -
     -
     -
     -
   * - logic_bench
     - Logic bench failures at 0, 250 and 500 ps of clock-tree delay
     - at most 0
     - 0
     -
     -
     - met
     - RTL
     - logic
   * - logic_cal_fail
     - Unreachable target flagged with cal_fail
     - at least 1
     - 1
     -
     -
     - met
     - RTL
     - logic
   * - logic_reset
     - Unknown outputs after reset, RTL
     - at most 0
     - 0
     -
     -
     - met
     - RTL
     - logic
   * - flow_gate_reset
     - Unknown outputs after reset, flow's netlist
     - at most 0
     - 0
     -
     -
     - met
     - routed layout
     - flow
   * - flow_route
     - Violations after detailed routing
     - at most 0
     - 0
     -
     -
     - met
     - routed layout
     - flow
   * - flow_setup_slow
     - Setup slack at the slow Liberty corner
     - at least 0 ns
     - 1.195
     -
     -
     - met
     - routed layout
     - flow
   * - flow_hold_slow
     - Hold slack at the slow Liberty corner
     - at least 0 ns
     - 0.1761
     -
     -
     - met
     - routed layout
     - flow
   * - flow_setup_fast
     - Setup slack at the fast Liberty corner
     - at least 0 ns
     - 5.874
     -
     -
     - met
     - routed layout
     - flow
   * - flow_hold_fast
     - Hold slack at the fast Liberty corner
     - at least 0 ns
     - 0.108
     -
     -
     - met
     - routed layout
     - flow
   * - flow_derate
     - Derate applied early and late
     - at least 5 %
     - 5
     -
     -
     - met
     - routed layout
     - flow

.. end of the results table

Limitations
-----------

Every row of the sign-off is met at tt, slow and fast. The points below
are known. Those that miss a budget of the architecture or a row at a
crossing stand in the pending list with their reasons and attempts.

- Relock meets its 2 us limit at every corner, but not the stretch figure
  of 1 us at slow and fast (rows relock_standby_stretch and
  relock_rate_stretch above). The calibration's lower codes at those
  corners centre g across temperature at the cost of a slower acquire.
- The pump's up and down currents match within 2 % at every code at tt,
  slow and fast, but code 1, which only a register write can set, misses
  2 % at the fast-hot, slow-cold and slow passives crossings.
- At ss, 1.71 V and 125 C with the resistors and capacitors low, band 0
  over band 31 at vcal is 2.64 on the drawn ring against the 2.9 of row
  bank_ratio. Band 0 and band 31 at vcal still bracket 0.8 to 1.2 GHz
  there, so every ratio keeps a band near vcal. Banks of 1.25 times the
  MIM area are the redraw that meets it (Design failures).
- The oscillator group drew 7.93 mW at tt (vco bench, ec69b1e) against its
  budget of 6.3 mW,
  and the ring's inverters are at the minimum length rather than twice
  it. The loop's power and jitter rows are met with both.
- The calibration holds g within 0.9 to 1.4 for the temperature at which it
  ran. After a large change of die temperature the integrator should write
  the restart bit of the control register (Registers), which searches and
  calibrates all three ratios again in about 35 us.
- pll_ctrl's routed layout from the stock flow is timed, but its GDS has
  not been checked by DRC or LVS here.

Whole transistor loop
---------------------

``make loop`` runs the whole pll_core on transistors for 100 reference
cycles at N = 24, from a 2 ns step with fb leading, at the band and pump
code that pll_ctrl's search and calibration choose (by their Python copy on
the oscillator's runs at that corner). The ring and banks are the extracted
ones, the kit cells come from their extractions, and every other block is
on its schematic. It ran on 520f6fc at tt, slow and fast and exited 0 at
each (every loop row met). The whole loop runs outside sign-off because it
took 35 to 42 minutes of CPU a corner there, on a machine running other
benches beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - band, pump code
     -
     - 5, 7
     - 2, 9
     - 9, 5
   * - cycles locked at the end of the run
     - at least 16
     - 96
     - 97
     - 96
   * - settling of the 2 ns step to 100 ps (cycles)
     - at most 40
     - 27
     - 25
     - 29
   * - static phase error, cycles 91 to 100 (ps)
     - at most 150
     - 31.5
     - 31.3
     - 20.3
   * - power at 1.2 GHz with 200 fF (mW)
     - at most 14 at tt
     - 9.24
     - 7.93
     - 10.76
   * - lock voltage (V)
     -
     - 0.919
     - 0.907
     - 0.920
   * - wake latency (ps)
     -
     - 2013
     - 2729
     - 1528


Jitter and phase noise by source
--------------------------------

The jitter budget at tt splits the integrated jitter of clk_out at 1.2 GHz
(10 kHz to 25 MHz) by source. It was run with ``make jitter CORNER=tt`` on
520f6fc, on the extracted ring and banks with every other block on its
schematic, at band 5, pump code 7 and g = 1.11 as the logic's search and
calibration choose them. Every figure is an estimate from .noise and the
ring's simulated impulse sensitivity (Jitter budget). The sources add as
squares. The row jitter above is the model bench's budget in the sign-off
run at each corner.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter (ps), estimate
   * - V-I converter (tail references and mirrors)
     - 5.95
   * - ring devices (headers, footers, run switches, inverters)
     - 1.83
   * - pump
     - 0.81
   * - filter resistor
     - 0.74
   * - bias generator
     - 0.63
   * - bank switches and buffer
     - under 0.01
   * - all sources
     - 6.36

The free-running phase noise of the oscillator group is -87.6 dBc/Hz at
1 MHz, of which the ring's own devices give -98.5 dBc/Hz. With the pump
scaled to g = 0.9, 1.15 and 1.4 the jitter is 7.26, 6.22 and 5.53 ps.

Plots
-----

The plots are at tt and are refreshed by ``make plots`` from the last runs
of ``make loop`` and ``make jitter``.

.. figure:: vco_tuning_tt.png

   Tuning curves of the 32 bands on the extracted ring and banks
   (``make plots`` on 520f6fc).

.. figure:: lock_transient_tt.png

   Phase error and vctrl of the whole transistor loop after a 2 ns step at
   N = 24, extracted ring (``make loop CORNER=tt`` on 520f6fc).

.. figure:: phase_noise_tt.png

   Phase noise of clk_out at 1.2 GHz by source, free running and in the
   loop, an estimate on the extracted ring (``make jitter CORNER=tt`` on
   520f6fc).

.. figure:: ring_layout.png

   Layout of the ring with its three banks, from the GDS of ``make layout``.
