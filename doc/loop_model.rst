Loop model
==========

The loop model is a real-number model of pll_core in SystemVerilog, run in
Icarus Verilog 13 (``iverilog -g2012``). Each analog block has its own module
under the block's name in model/, and pll_model connects them with the
digital ports of pll_core. Every block value comes from a fits file given as
``+fits=PATH``. The model is event driven. Between two edges of up, dn,
cp_en, icp, preset or vsel the filter is solved exactly, and the oscillator
integrates the frequency of vctrl on a 25 ps grid, so that the proportional
kick of each pump pulse reaches the phase of fb.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Behaviour
   * - pll_model
     - model/pll_model.sv
     - top level, with the wake flop that retimes run_req to run on the
       rising edge of ref_clk
   * - pll_bias
     - model/pll_bias.sv
     - settling of the tail current after bias_en rises, first order, with
       the time constant of bias_start while it is high
   * - pll_pfd
     - model/pll_pfd.sv
     - up set by ref_clk, dn by fb, both cleared one reset pulse after both
       are high, held low while run is low
   * - pll_lockwin
     - model/pll_lockwin.sv
     - late set at the end of an XOR pulse of up and dn longer than the
       window of its sign, cleared on every rising edge of ref_clk
   * - pll_cp
     - model/pll_cp.sv
     - the fitted up and down current of each code, and the off-state
       leakage, which flows whatever cp_en is
   * - pll_cp_amp
     - model/pll_cp_amp.sv
     - tap decode (vsel1 selects 0.7 of vdd over vsel0, which selects 0.3)
       and the preset slope, the amplifier's preset current over C1, C2 and
       the idle capacitor
   * - pll_filter
     - model/pll_filter.sv
     - R in series with C1, C2 shunt, solved exactly for a constant current,
       and during preset both nodes moved to the tap at the preset slope.
       vctrl is held at 0 V or vdd_v once the pump drives it there, while
       C1 settles to the rail through R
   * - pll_osc
     - model/pll_osc.sv
     - frequency of the band, linear between the grid voltages and extended
       along the end segments, scaled by the bias level, started with run
   * - pll_divider
     - model/pll_divider.sv
     - N of 16, 20 or 24 from sel, first fb rising edge N ring periods plus
       the wake latency after run rises
   * - pll_vmon
     - model/pll_vmon.sv
     - vhi for vctrl above 0.625 of vdd and vlo below 0.375 of vdd, sampled
       on the rising edge of ref_clk
   * - pll_model_checks
     - model/pll_model_checks.sv
     - assertions
   * - fits_pkg, math_pkg
     - model/fits_pkg.sv, model/math_pkg.sv
     - fits reader, and the filter and preset solution shared by every block
       that reads vctrl

The packages sort ahead of the blocks, so ``model/*.sv`` compiles in the
order the shell gives. Testbenches of the model live in model/bench/ and are
selected with ``-s``, so that no other module becomes a root.

The ring is stepped on a fixed grid of 25 ps, and each edge is issued one
step after the crossing found in that step. The ring output is then the true
ring delayed by exactly one step, and the divider takes that step off the
wake latency. Outputs that a flop of pll_ctrl samples on the edge that
changes them (run, late, vhi and vlo) change 1 fs after that edge, so the
flop takes the old value. A comparison that the reference edge closes sets
late 2 fs after the edge, after that edge's clear.

Ports
-----

The ports are those of pll_core, with one input added for the assertions.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - ref_clk
     - in
     - logic
     - reference
   * - run_req
     - in
     - logic
     - run request, retimed to run on the next rising edge of ref_clk
   * - bias_en, bias_start
     - in
     - logic
     - bias enable and fast start
   * - cp_en
     - in
     - logic
     - pump enable, low tri-states the pump
   * - preset, vsel[1:0]
     - in
     - logic
     - preset of both filter nodes to vcal (00), vedge_lo (01) or vedge_hi
       (10 and 11)
   * - icp[3:0]
     - in
     - logic
     - pump code
   * - band[4:0]
     - in
     - logic
     - band code, 0 is the fastest band
   * - sel[1:0]
     - in
     - logic
     - ratio, 00 for 16, 01 for 20, 10 for 24
   * - locked
     - in
     - logic
     - lock as the logic signals it, checked against the control window
       (ignored while z)
   * - fb, up, dn, late, vhi, vlo
     - out
     - logic
     - as in pll_core
   * - run
     - out
     - logic
     - output of the wake flop
   * - vctrl_v
     - out
     - real
     - vctrl in volts, refreshed at every event and rising edge of ref_clk
   * - freq_hz
     - out
     - real
     - ring frequency, 0 while run is low

A bench can call three tasks of the filter. ``filter.set_voltage(v)`` sets
both nodes once, like an initial condition. ``filter.clamp(v)`` holds both
at v until ``filter.release_clamp()``. ``filter.voltage(0)`` returns the
exact vctrl at the present time. A force on vctrl_v does not reach the
solver.

Parameters
----------

A fits file holds one parameter a line as ``name = value [value ...]``,
with ``#`` starting a comment. Every name below must be present exactly
once, and an unknown name, a value that is not a plain decimal number or a
list of the wrong length stops the run with an ERROR line. The last column
gives the run of benches/pllbench/fits.py that measures each parameter at a
corner (see Block fits below). The test input tests/cases/fits_tt.txt was
made by hand before that bench existed, from the runs that its first line
names, and stays as the logic bench's input.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Content
     - Fitted by
   * - vdd_v
     - V
     - supply of the corner, sets the taps and comparator levels
     - corner
   * - window_low_v, window_high_v
     - V
     - control window
     - the vco bench's window
   * - pfd_reset_s
     - s
     - detector reset pulse
     - window run
   * - lockwin_lead_s, lockwin_lag_s
     - s
     - lock window with fb leading and lagging
     - window run
   * - icp_up_a, icp_down_a
     - A
     - up and down current of codes 0 to 15
     - pump run
   * - pump_leak_a
     - A
     - off-state leakage, positive out of vctrl
     - pump run
   * - filter_r_ohm, filter_c1_f, filter_c2_f, idle_c_f
     - ohm, F
     - filter resistor, series and shunt capacitors, idle node capacitor
     - filter run
   * - preset_current_a
     - A
     - amplifier current during the preset slew
     - preset run
   * - wake_latency_s
     - s
     - first fb edge after the wake edge, less N ring periods
     - wake run
   * - bias_settle_us, bias_start_settle_us
     - us
     - settling time constant of the tail current, without and with
       bias_start
     - bias runs
   * - osc_grid_v
     - V
     - rising tuning voltages of the curves
     - the vco bench's grid and vcal
   * - osc_band_0_hz to osc_band_31_hz
     - Hz
     - frequency of each band at the grid voltages
     - oscillator runs

The test inputs tests/cases/fits_slow.txt, fits_fast.txt, fits_hot.txt,
fits_unreachable.txt and fits_neighbours.txt are variants of fits_tt.txt for
the logic bench, each described in its first line.

Assertions
----------

Each assertion prints a line that starts with ERROR and counts in
``checks.count``. A final block prints ``model_errors = N``.

.. list-table::
   :header-rows: 1

   * - Check
     - When
   * - vctrl inside window_low_v to window_high_v
     - at each rising edge of ref_clk while locked is 1, or while run and
       cp_en are high and late has been low for 16 edges
   * - up and dn high together no longer than pfd_reset_s plus 50 ps
     - at the end of each overlap, and at each edge of ref_clk while one
       lasts
   * - cp_en low whenever run is low
     - at each falling edge of ref_clk, once an occurrence
   * - sel selects a ratio while run is high
     - at each falling edge of ref_clk

Step response
-------------

model/bench/tb_step.sv is the specification's step response at N = 24. It
chooses the band nearest 1.2 GHz at vcal and the lock voltage of that band
on its curve. The pump code is taken from the pump code table. The bias
settles for 500 reference cycles with bias_start high for the first 400.
The filter is then set to the lock voltage and run_req is raised, and every
reference edge after the wake edge is moved by the wake latency plus 2 ns,
so that the first fb edge leads by 2 ns, as in the transistor loop bench.
The bench prints the phase error of every cycle (nearest fb edge minus the
reference edge) and late as the logic samples it. It also prints the loop
gain g at the lock voltage, Icp·R·K/N relative to 100 µA × 7.0 kΩ ×
450 MHz/V / 24, with Icp the mean of the code's up and down currents and K
the slope of the band's curve there. ``--gain G`` scales the pump currents
so that g is G, for sweeps of the loop gain.

model/run_model.py compiles the model with a testbench, runs vvp with the
cycle count given and parses its output. A figure printed twice or missing,
an ERROR line, a line of any other form, output on stderr or a non-zero exit
fails the run. The final value is the mean error of the last ten cycles,
settling counts the cycles until the error stays within 100 ps of it, and
lock counts the cycles at the end with late low.

.. code-block:: sh

   python3 model/run_model.py step --fits tests/cases/fits_tt.txt --errors-csv build/model/errors.csv
   python3 model/run_model.py settling-check --fits tests/cases/fits_tt.txt
   python3 model/run_model.py compare --fits FITS --transistor loop_errors.csv

The compare run gives model_error_pct, the largest difference between the
model's phase error and that of a transistor loop run over the first 40
cycles, in percent of the step. It reads the per-cycle errors that the loop
bench writes (columns cycle and error_ps) and runs the model for as many
cycles. No transistor run has been compared yet, because the loop bench
does not yet take the fits of its own corner.

The figures below come from the model on the hand-made fits file
tests/cases/fits_tt.txt, from the step and settling-check commands above
(with ``--gain`` for the last row) at commit afaece3. They are not transistor
figures. The settling check runs the step for 100 and
for 200 cycles and requires the same settling from both final values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, fits_tt.txt
   * - Preset band and pump code
     - 6 and 6
   * - Lock voltage (V)
     - 0.9094
   * - First phase error (ps)
     - -1999.5
   * - Settling to 100 ps (cycles), 100-cycle and 200-cycle runs
     - 32 and 32
   * - Static phase error, cycles 91 to 100 (ps)
     - 6.2
   * - Cycles locked at the end of the run
     - 96
   * - Loop gain g
     - 1.073
   * - Settling with the pump scaled to g = 0.9, 1.15 and 1.4 (cycles)
     - 36, 30 and 25

The run of 600 reference cycles takes about 1 s of CPU.

Not modelled
------------

The model has no noise, so it gives no jitter. The pump current does not
depend on vctrl, and it falls to zero only at the rails, not over the last
few hundred millivolts before them, and the amplifier holds the idle node
without offset. The pump currents are fitted with out held and the pump on
continuously, so the charge that a short pulse shares with the idle node is
not in them (the pump bench holds the slope against the phase offset within
95 to 105 % of these currents). The
detector has no clock-to-output delay, and the reference edge that wakes
the loop is never captured. The bias level scales the ring alone, not the
pump, and the taps follow vdd exactly. The comparators have no offset. A
ratio change while running keeps the count, where the Johnson counter may
pass through an illegal state until the next restart. Temperature drift
within a run is not modelled, and a hot or cold part is a separate fits
file.
