Loop model
==========

The loop model is a real-number model of pll_core in SystemVerilog, run in
Icarus Verilog 13 (``iverilog -g2012``). Each analog block has its own module
under the block's name in model/, and pll_model connects them with the
digital ports of pll_core. Every block value comes from a fits file given as
``+fits=PATH``. The model is event driven. Between two edges of up, dn,
cp_en, icp, preset or vsel the filter is solved exactly, and the oscillator
integrates the frequency of vctrl in steps of at most 100 ps that end at every
change of the filter's segment, so that the proportional kick of each pump
pulse reaches the phase of fb.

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
       window of its sign, cleared lockwin_clear_s after every rising edge
       of ref_clk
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

The ring is stepped by the trapezoid rule in steps of 100 ps (RING_STEP_S in
pll_model). A step ends early when the filter starts a new segment or run
falls, and its end point is evaluated on the old segment, so that no step
spans a kink of vctrl. The next step starts there on the new segment. Each
edge is issued exactly 100 ps after its crossing, whatever the length of the
step that found it. The ring output is then the true ring delayed by exactly
one nominal step, and the divider takes that step off the wake latency. A
run fails when the ring's phase would advance by half a cycle in one nominal
step, which at 100 ps is 5 GHz, well above the highest frequency of the
fastest band at fast (the datasheet's electrical characteristics, row
range_high).

Outputs that a flop of pll_ctrl samples on the edge that changes them (run,
vhi and vlo) change 1 fs after that edge, so the flop takes the old value.
late falls lockwin_clear_s after the rising edge of ref_clk, as the circuit
clears it, so a flop of pll_ctrl that samples late behind that much clock
delay sees the clear. A comparison that ends before the clear is over (one
that the reference edge closes) sets late 1 fs after the clear, because the
circuit holds the verdict flop's clock off until then.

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
   * - lockwin_clear_s
     - s
     - clear delay of late after the rising edge of ref_clk, positive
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
the logic bench, each described in its first line. Every test input carries
the tt clear delay of late from the fits of the sign-off run of b93bd50,
except fits_slow.txt and fits_fast.txt, which carry that run's slow and fast
figures.

Assertions
----------

pll_model_checks holds one immediate assertion for each property below,
written as ``assert (...) else $error(...)``. A failing assertion counts in
``checks.count`` and prints Icarus's two-line message, ``ERROR: FILE:LINE:``
with the text and then the time and scope. Each assertion fires once an
occurrence: it is held off after it fires until its property holds again. A
final block prints ``model_errors = N``, which every bench reads.

.. list-table::
   :header-rows: 1

   * - Property
     - Judged
   * - vctrl inside window_low_v to window_high_v
     - at each rising edge of ref_clk while locked is 1, or while run and
       cp_en are high and late has been low for 16 edges
   * - up and dn high together no longer than pfd_reset_s plus 50 ps
     - at the end of each overlap, and at each edge of ref_clk while one
       lasts
   * - cp_en low whenever run is low
     - at each falling edge of ref_clk
   * - sel selects a ratio while run is high
     - at each falling edge of ref_clk

The architecture document (section "Loop model and logic") words the third
property as run low whenever cp_en is low. Its modes table needs the
converse, because the search and the preset wake run the ring with the pump
off, so the model asserts that cp_en is low whenever run is low.

The testbench tests/cases/tb_checks.sv drives pll_model_checks alone and
plants one violation a case: vctrl at 1.3 V while locked, 0.4 V after 16
quiet edges, an overlap of 400 ps, one held across a reference edge, cp_en
high with run low, and sel at 11 while running. tests/test_model.py
requires each to fire exactly once with its own message, and a clean case
to fire none. The step response on tests/cases/fits_narrow_window.txt fires
the window assertion in the whole model.

Step response
-------------

model/bench/tb_step.sv is the specification's step response at N = 24. It
runs the band and pump code given as ``+band`` and ``+icp_code``, which the
model and loop benches take from pll_ctrl's cold start at N = 24 on the same
fits (tb_relock prints them as band_n24 and icp_code_n24), and the lock
voltage of that band on its curve. Without them it takes the band nearest
1.2 GHz at vcal and that band's code in the pump code table. That table,
model/icp_table.csv, is made by ``make icp-table`` from the transistor
oscillator at tt, and gives each band the code for g = 1.15 at the ratio
that the band serves at vcal (f_vcal/fref rounded to the nearest of 16, 20
and 24). The bias settles for 500 reference cycles with bias_start high for the first 400.
The filter is then set to the lock voltage and run_req is raised, and every
reference edge after the wake edge is moved by the wake latency plus the
step (``+error_ns``), so that the first fb edge leads by the step, or lags
by it when the step is negative. The bench prints the phase error of every
cycle (nearest fb edge minus the reference edge) and late as the logic
samples it. It also prints the loop gain g at the lock voltage, Icp·R·K/N
relative to 100 µA × 7.0 kΩ × 450 MHz/V / 24, with Icp the mean of the
code's up and down currents and K the slope of the band's curve there.
``--gain G`` scales the pump currents so that g is G, for sweeps of the
loop gain.

model/run_model.py compiles the model with a testbench, runs vvp and parses
its output. A figure printed twice or missing, an ERROR line, a line of any
other form, output on stderr or a non-zero exit fails the run.

The step runs for 300 cycles. Its final value is the mean error of cycles
191 to 200, settling counts the cycles until the error stays within 100 ps
of it over the first 200 cycles, and lock counts the cycles at the end of
those 200 with late low. A final value from cycles 91 to 100 still holds a
few ps of the zero's slow tail, which moved the settling count by a cycle at
tt and slow, so it is printed only for the record (settle_cycles_100, judged
over the first 100 cycles). Cycles 201 to 300 serve the window check below.

The window check compares the settling judged against the final value of
cycles 191 to 200 with the settling judged against that of cycles 291 to
300, counted over all 300 cycles, and requires them to be equal. It guards
the judgement itself: a tail slow enough to move the 200-cycle final value
by a count, from a lower gain, a leak or a slow drift, fails it. The
difference of the two final values is printed in ps (final_shift_300_ps),
beside that of cycles 91 to 100 (final_shift_100_ps).

.. code-block:: sh

   python3 model/run_model.py step --fits tests/cases/fits_tt.txt --errors-csv build/model/errors.csv
   python3 model/run_model.py step --fits tests/cases/fits_tt.txt --error-ns -2
   python3 model/run_model.py settling-check --fits tests/cases/fits_tt.txt
   python3 model/run_model.py compare --fits FITS --transistor loop_errors.csv

settling-check runs the step with fb leading and lagging by 2 ns, prints
the settling of each sign at the three final values and the worse of each,
and fails when a window check fails. The compare run gives
model_error_pct, the largest difference between the model's phase error
and that of a transistor loop run over the first 40 cycles, in percent of
the step. It reads the per-cycle errors that the loop bench writes (columns
cycle and error_ps). The loop bench's model_settle_cycles and
model_static_error_ps come from the same 300-cycle step, judged on cycles
191 to 200.

The figures of these commands on tests/cases/fits_tt.txt are in the records,
Step on the test fits.

Block fits
----------

benches/pllbench/fits.py measures every parameter of the fits file on the
product's own blocks at one corner, through the model header and netlist
that signoff hands to the bench, and writes fits_CORNER.txt in the run
folder. Nothing is kept from one bench to the next. ``fits.measure(c,
workdir)`` returns the path of the file, and ``fits.measure_fits`` also
returns the values. The runs are given below in the order they are made.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Parameters
   * - oscillator
     - pll_bias, pll_osc and the pll_div2 load, as in the vco bench. Every
       band at vcal, then bands 0, 4, 8, 14, 20 and 31 over the grid
     - osc_grid_v, osc_band_*_hz
   * - pump
     - pll_bias, pll_cp, pll_cp_amp and pll_filter, with out held by a
       source at the lock voltage of the band nearest 1.2 GHz at vcal.
       Operating points with up alone and dn alone for each code, and with
       the pump's en low
     - icp_up_a, icp_down_a, pump_leak_a
   * - filter
     - pll_filter in an AC run, driven at out with idle held (1 kHz,
       400 kHz and 1 GHz), and at idle (1 MHz)
     - filter_r_ohm, filter_c1_f, filter_c2_f, idle_c_f
   * - window
     - the lockwin bench's deck with a largest time step of 50 ps. Offsets
       of ±0.3, ±0.6 and ±0.9 ns and zero, then two bisection steps of each
       sign
     - pfd_reset_s, lockwin_lead_s, lockwin_lag_s, lockwin_clear_s
   * - wake
     - pll_bias, pll_osc, pll_div2 and pll_counter at N = 24 with the wire
       loads of pll_core, run set by a kit flop on the reference edge as in
       pll_core, vctrl at the same lock voltage
     - wake_latency_s
   * - preset
     - the pump group with preset high and the pump off, the taps
       selected in turn (vedge_hi, then vedge_lo) for 400 ns each
     - preset_current_a
   * - bias
     - the bias bench's circuit after a 100 ns supply ramp, for 6 us with
       bias_start high and for 60 us with it low
     - bias_start_settle_us, bias_settle_us

The grid is the vco bench's nine voltages from 0.45 to 1.25 V with vcal
added. A grid point within 25 mV of vcal is left out, because the short
segment to vcal would turn the small errors of the built curves into a
slope far off the band's gain. At slow (vcal 0.855 V) the point at 0.85 V
did so on commit 7b8f315, where band 5's segment from 0.855 to 0.95 V gave
478 MHz/V against 513 MHz/V from the oscillator simulated at 0.85 and
0.95 V. Each band's curve is its own frequency at vcal times the shape
f(v)/f(vcal) of the swept bands on either side, interpolated linearly in
the band code. Each swept band's shape is taken within one run, vcal
included.

The shape bands were chosen against a full sweep of all 32 bands at tt on
the vco bench's runs (``vco.sweep`` on the schematic blocks of commit
c51265f). Curves built from bands 0, 10, 20 and 31 were within 0.99 % in
frequency, but their gains were up to 5 % low on the bands of N = 24. The
fits of the model bench's run at tt on commit 5b5835e, also schematic,
with bands 0, 4, 8, 14, 20 and 31, lay within 0.65 % of that sweep in
frequency. Their segment gains lay within 3.7 % (band 0 from 0.55 to
0.65 V, a band that both runs simulate, so this is the difference between
the runs themselves), and within 1.2 % on the bands that the logic chose at tt (7, 11 and 17),
counting every segment whose gain is over a fifth of the band's largest.

The pump currents are DC currents into the holding source, positive for
up. The leakage is the current with en low, given positive out of vctrl.
The reset pulse is the narrower of up and dn at zero offset. The clear
delay is taken from the same run of the fixed offsets as the latest fall of
late after a rising edge of ref at which late was high, and late must fall
within half a period of each such edge. In the fits of the sign-off run of
b93bd50 those edges lay 236 to 246 ps after ref at tt, spread by the 50 ps
step, and the figure was 245.6 ps at tt, 325.1 ps at slow and 179.4 ps at
fast (schematic lock window), which the test inputs carry. Each side of the
lock window is placed midway between the largest error judged in lock and
the smallest judged late. The 50 ps step with the default charge tolerance
widens the reset pulse by about 8 ps at tt against the lock window bench,
and the two bisection steps leave each side of the window within 38 ps. The
wake latency is the first fb edge after the wake edge less 24 periods of
clk_out measured in the same run. The preset current is the slope of mid
(C1's node) between 20 and 80 % of each move, times C1, C2 and the idle
capacitor, for the slower move. bias_start_settle_us is the time to settle
within 1 % with bias_start high over ln 100, and bias_settle_us comes from
three samples of the tail current at 20, 35 and 50 us, taken as a first
order approach.

Model bench
-----------

``signoff sim signoff/pll.toml model --corner CORNER`` runs
benches/pllbench/model.py. It makes the fits of the corner, then runs
pll_ctrl's RTL around the model in Icarus on those fits
(model/bench/tb_relock.sv, compiled with the model and rtl/pll_ctrl*.sv),
and then the jitter budget.

The relock testbench has two cases. A cold start (``+case=cold`` with
``+ratio=`` 0, 1 or 2, of which the bench runs 1 and 2) releases reset with
the model's bias at zero, searches all three ratios and acquires the one
asked for. The relock case starts cold at N = 16, makes the six rate
changes between the three ratios in the order
16, 20, 24, 16, 24, 20, 16, then for each ratio a standby of 200 cycles
(the filter kept, through acquire) and one of 2^16 + 1 cycles (through the
preset wake). At the slow corner, whose fitted leakage is the largest, a
standby of 50 ms (2,500,000 cycles) at N = 24 follows, also through the
preset wake. A standby's length is the count of rising
reference edges with standby high. Every time is taken from the event
(reset release, ratio change or the end of standby) to the reference edge
on which the logic's own locked rises, and lock must then hold for 50
cycles. The testbench fails a relock that searches again, misses the
expected path or runs on another band than the retained one. The model's
pump leaks at the fitted rate in standby, which moved vctrl by about 0.19 V
in 50 ms on the slow fits of the sign-off run of b93bd50. The 50 ms case
costs about 90 s of CPU, so it is run at one corner and one ratio. N = 24 gave the slowest long-standby relock at slow
(the relock bench on the fits of the sign-off run of b93bd50).

Each relock is printed with its three parts. The preset is the time from
the event to the end of the logic's wake mode (zero for a wake through
acquire). Acquisition runs from there to the last reference cycle whose
falling edge finds late, up or dn high at the pins, as the logic samples
them, and the lock count from that edge to locked.

The bench prints the rows' figures and the model's own checks below. A
relock that does not happen leaves the relock figures out, so that their
rows fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - pm_n16_deg, pm_n20_deg, pm_n24_deg
     - phase margin from model/loop_equations.py for each ratio, with the
       band and pump code the logic ran that ratio at after its cold start,
       the code's mean fitted current, the
       fitted R, C1 and C2, and the slope of the band's fitted curve at its
       lock voltage (the segment's own, as the model takes it)
   * - g_n16, g_n20, g_n24
     - loop gain of each ratio
   * - relock_rate_us
     - worst of the six rate changes
   * - relock_standby_us
     - worst of the standby cases
   * - relock_standby_short_us, relock_standby_long_us, relock_standby_50ms_us
     - worst standby of 200 cycles, of 2^16 + 1 cycles, and the 50 ms case
   * - relock_worst_us, relock_worst_preset_us, relock_worst_acquire_us,
       relock_worst_lock_us
     - the slowest of the rate changes and standby cases, and its parts
       (its name goes to stderr)
   * - cold_start_ratios
     - cold starts that locked on the ratio asked for without cal_fail
   * - jitter_ps
     - the jitter budget (the jitter budget document) at this corner, with
       the model bench's shortened runs. It is an estimate, which the bench
       says in its output
   * - settle_lead_cycles_200, settle_lag_cycles_200, settle_cycles_200
     - settling of the 2 ns step at N = 24 (tb_step) with fb leading and
       lagging, judged on cycles 191 to 200, and the worse of the two
   * - settle_lead_cycles_100, settle_lag_cycles_100, settle_cycles_100
     - the same judged on cycles 91 to 100, for the record
   * - settle_lead_cycles_300, settle_lag_cycles_300, settle_cycles_300
     - the same judged on cycles 291 to 300 over the whole run
   * - final_shift_lead_100_ps, final_shift_lead_300_ps and those of lag
     - final value of cycles 91 to 100 and of 291 to 300 less that of 191
       to 200
   * - settle_window_diff_cycles
     - window check (see Step response), worst of the nominal step and the
       steps at g = 0.9 and 1.4, each of both signs, with the three steps'
       own figures beside it (settle_step_window_diff_cycles,
       settle_g09_window_diff_cycles, settle_g14_window_diff_cycles)
   * - pm_g09_deg, pm_g14_deg, settle_g09_cycles, settle_g14_cycles
     - margin, and settling of the worse sign judged on cycles 191 to 200,
       at N = 24 with the pump scaled to g = 0.9 and 1.4, with each sign's
       settling beside it (settle_g09_lead_cycles and so on)
   * - bias_error_at_search_pct
     - shortfall of the model's bias level from 1 when the logic leaves
       reset after power-up, worst of the three cold starts

Figures
-------

The model bench's figures of every corner are in the datasheet's
electrical characteristics, rows phase_margin_n16, phase_margin_n20,
phase_margin_n24, relock_standby, relock_rate, relock_standby_stretch,
relock_rate_stretch, cold_start and jitter, and
the project rows model_settling_window, model_margin_low_gain,
model_margin_high_gain, model_settling_low_gain, model_settling_high_gain,
loop_gain_min, loop_gain_max and model_bias_wait. The loop bench's
model_agreement row compares the model's step on the same run's fits with
the settling run (the records, Loop bench).

Not modelled
------------

The model has no noise, so it gives no jitter. The pump current does not
depend on vctrl, and it falls to zero only at the rails, not over the last
few hundred millivolts before them, and the amplifier holds the idle node
without offset. The pump currents are fitted with out held and the pump on
continuously, so the charge that a short pulse shares with the idle node is
not in them. The pump bench's rows hold the net charge per cycle against
the phase offset within 95 to 105 % of the held up current. The detector
has no clock-to-output delay, and the reference edge that wakes the loop is
never captured. The bias level scales the ring alone, not the
pump, and the taps follow vdd exactly. The comparators have no offset. A
ratio change while running keeps the count, where the Johnson counter may
pass through an illegal state until the next restart. Temperature drift
within a run is not modelled, and a hot or cold part is a separate fits
file.

The model's oscillator does not carry the drift after run. pll_osc runs on
the fitted curve from the first edge, and the fits file has no key for the
drift. The drift bench holds the transistor oscillator's drift after a wake
within rows drift_after_run and drift_phase, so the model leaves it out.

Ring step
---------

The ring was first stepped on a fixed grid of 25 ps. The 100 ps step that
ends early at every change of the filter's segment halves the CPU of the
model and gives the same figures (the records, Ring step). Because C2 holds
vctrl continuous, a pump edge bends vctrl rather than stepping it, so the
error that the early end removes is small. The known answer in
tests/test_model_osc.py, a 185 uA pump pulse of 50 ps from the start of a
step, shows the effect on one pulse.

The filter fault on the filter bench
------------------------------------

tests/faults/filter_resistor_halved.patch draws the filter's resistor at
half its length. Aimed at phase_margin_n24, it reran the whole model bench
at three corners, about 20 of the 174 CPU minutes of the CI run of 7936677.
It now fails row filter_margin_plan of the filter bench
(benches/pllbench/filter.py), which runs the filter's AC deck alone and puts
its R, C1 and C2 into the plan's loop, with a pump of 100 uA, an oscillator
gain of 450 MHz/V at N = 24 and the half-period sampling delay of the loop
equations. The limit is phase_margin_n24's 55 degrees.

The model bench's own margin rows, model_margin_low_gain and
model_margin_high_gain, can't stand in for it. They scale the pump to a
loop gain g of 0.9 and 1.4, and g counts the resistor, so with the resistor
halved the pump is scaled up by two and only the zero moves. The loop
equations on the plan's filter with R = 3.5 kohm give 56.3 and 57.5 degrees,
both over 55. The filter bench holds the pump current and oscillator gain
instead, so a wrong resistor moves both the crossover and the zero, as it
does in the loop.

With the patch applied the row fails at tt and fast, and the fault is
caught. At slow the kit's resistor comes out 20 % above tt, and the patched
margin stays over 55 degrees (the records, Planted faults).
