Design review
=============

The plan was reviewed before design against the specification and the
locked limits. Each finding below was shown with a worked case. The table
keeps the failing case, its severity, the fix taken into the plan and the
bench or case that covers it. A finding whose check is not built yet says
so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4-bit bank of ratio 2.4 steps by 9.3 % at the top. With a 20 %
       band span, codes 0 and 1 overlap by 9.8 % at the slow corner, below
       the 10 % band overlap limit.
     - serious
     - 5-bit bank, per-band span of at least 22 % at every corner.
     - vco bench, row band_overlap at tt, slow and fast. At the four
       crossings the smallest overlap is 19.4 to 37.2 % (crossings
       document).
   * - 2
     - A loop-gain window of 0.75 to 1.4 fails at the slow corner, where R
       and C move the zero and pole down by 1.26. g = 0.75 settles in 44
       cycles and g = 1.4 leaves 54.8 degrees.
     - serious
     - C2 = 1.9 pF, 4-bit pump DAC in 12.5 uA steps, icp code aimed at
       g = 1.15, usable g of 0.9 to 1.4.
     - model bench at every corner, on the block fits of the same run:
       rows model_margin_low_gain, model_margin_high_gain,
       model_settling_low_gain and model_settling_high_gain at g = 0.9 and
       1.4, and g printed for each ratio. The planted fault
       filter_resistor_halved fails filter_margin_plan on the filter
       bench, the filter's margin in the plan's loop (section "The filter
       fault on the filter bench" of the loop model document).
   * - 3
     - A 60-cycle loop run judges settling against a final value that
       still holds the zero's tail, so it reports 31 to 36 cycles where the
       truth is 34 to 44.
     - serious
     - Start the filter at the corner's lock voltage for the preset band
       (within 13 mV), run 100 cycles, take the final value from cycles 91
       to 100.
     - loop bench at every corner, and the model bench's row
       model_settling_window, which compares the 100-cycle window with a
       200-cycle run at each corner. At slow the model gives 48 and 49
       cycles, so that row stands in the pending list.
   * - 4
     - An XOR-and-delay lock window sampled at a fixed time after ref sees
       errors of one sign only, so a rate change 4.7 % off declares lock at
       cycle 16 with a 2.1 ns error.
     - serious
     - The window flop is clocked at the end of each XOR pulse and samples
       the XOR delayed by the window. An up or dn seen high at the falling
       edge of ref counts as late.
     - lockwin bench at 0.3, 0.9 and 1.5 ns of both signs at every corner.
       Logic bench cases band_slow_4p7, band_fast_4p7, rail_high and
       rail_low.
   * - 5
     - Retained codes go stale with temperature. A code searched at 27 C
       and reused at 117 C needs vctrl above the window, and relock takes
       about 4.7 us.
     - serious
     - pll_vmon compares vctrl with 0.375 and 0.625 of vdd. 64 cycles
       outside moves the retained codes one step for their next restart.
     - Logic bench case drift_vhi (one tracking step, then relock through
       the preset path within 2 us). The model bench's relock rows run
       pll_ctrl around the model on each corner's own fits.
   * - 6
     - After 43 ms of standby at 1.2 nA of leakage the filter reaches 0 V
       and relock takes 2.02 to 2.14 us at the slow corner.
     - serious
     - A standby longer than 2^15 cycles wakes through the preset path.
     - Logic bench case standby_long (2^15 + 200 cycles, through the preset
       path), and the model bench's row relock_standby at every corner, whose
       long standby uses the pump leakage measured in the same run.
   * - 7
     - Nothing holds the pump's idle node during a one-sided pulse. The
       node droops 43 mV in 50 ps and returns 3.7 of 5.0 fC, so the pump
       gain falls to 0.13 to 0.26.
     - serious
     - 5 pF of MIM on the idle node, with the amplifier stable into it and
       recovering within one cycle.
     - pump bench, rows pump_slope_up and pump_slope_down at every corner
       (charge against offset at 50, 100 and 200 ps of both signs).
   * - 8
     - At the slow corner code 0 at vcal is 2.6 % low at 1.2 GHz, so the
       search ends on the end code with the same sign and sets cal_fail in a
       healthy part.
     - minor
     - At an end code, race again with the filter preset to the window
       edge, and set cal_fail only if the sign holds.
     - Logic bench cases slow_fits_24 and fast_fits_16.
   * - 9
     - Comparing neighbours by the count of out-of-window samples picks the
       farther band, because the count stops rising past about 3 % error.
     - minor
     - Compare the first cycle at which a high sample is seen.
     - Logic bench case neighbours.
   * - 10
     - Jitter and spur were estimated low. A ring at -85 dBc/Hz at 1 MHz
       gives 12.6 ps at the slow corner, and a 150 ps offset at the fast
       corner with g = 1.4 gives -36.1 dBc.
     - minor
     - Ring phase noise of at most -90 dBc/Hz (tt) and -88 dBc/Hz (slow)
       at 1 MHz, static error design target 50 ps.
     - The jitter budget gives 24.5 ps at slow with g at 0.9 (make jitter
       CORNER=slow, an estimate), over the 12 ps limit, so the jitter row is
       in the pending list. The pump spur with the offset forced to 150 ps
       has not been run.

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases.
Each was checked against the plan and holds for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Code tracking never ends while locked. The running band is never
       changed, so once the die heats past vtap_hi, vhi stays high and every
       64 cycles all three retained codes move another step, up to the end
       stop within about 40 us. The next rate change then starts more than
       the band's reach off target and needs a search.
     - serious
     - Tracking moves the retained codes one step and is then blocked until
       a restart has used the new code. A wake whose band code changed
       during standby goes through the preset path.
     - Logic bench case drift_vhi, a slow drift while locked that must
       step the retained codes exactly once in 2000 cycles.
   * - 12
     - The plan sets icp from K measured at each corner, which the chip
       cannot measure. With one stored code per band, a part whose K/N is
       1.3 times the value behind its code runs at g = 1.5, outside the
       usable range, while benches that recompute the code pass.
     - serious
     - Every bench takes icp from one table, model/icp_table.csv, made at
       tt from the measured K at vcal of each band for g = 1.15. It is the
       register block's reset table.
     - loop bench at tt, slow and fast with the tt table. The model bench
       takes its codes from the same table. pll_ctrl no longer uses it and
       sets its codes by the gain calibration (findings 30 and 41).
   * - 13
     - A bank ratio of 2.4 cannot centre all three ratios at every corner.
       At the slow corner the fastest band reaches only 1.09 GHz at vcal, so
       1.2 GHz needs about 1.21 V and vhi trips without any drift.
     - serious
     - Bank ratio of at least 2.9, and bands covering 0.8 to 1.2 GHz at
       vcal at every corner.
     - vco bench, rows bank_ratio, band_top_at_vcal and band_bottom_at_vcal
       at every corner.

Review of the first loop
------------------------

The first transistor loop was read as netlists, benches and waveforms, with
short single-block runs where a fault needed showing. Rows 11 to 13 hold the
second review of the plan, so these findings start at 14.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The ring node's fixed capacitance is about 73 fF with 5 fF of
       estimated wire. At slow, band 0 at 1.25 V gives 1.606, 1.261 and
       1.041 GHz with 0, 20 and 40 fF more a node, so a drawn ring that adds
       23 fF loses range_high, and the bank ratio falls to 2.6 at 20 fF.
     - serious
     - Ring wire load from a floorplan of ring and bank, at least 20 fF a
       node. Ring current and widths raised and the bank scaled so that
       range_high, bank ratio and band 0 at vcal hold at slow and slow-cold
       with that load doubled.
     - vco bench rows range_high, bank_ratio and band_top_at_vcal at every
       corner, and range_high_cold, bank_ratio_cold and band_top_at_vcal_cold
       at slow with -40 C, now on the drawn ring and banks simulated from
       their extraction (ring layout document). The drawn ring carries 37 fF
       a node against the 22 fF estimate, and the fixed sinks were widened
       for it. range_high_drawn in signoff/ring.toml holds at tt, slow and
       fast. The runs with the estimated load doubled are kept in the
       records (Estimated wire load raised).
   * - 15
     - The beta multiplier's current rises with temperature (7.34, 8.64 and
       10.33 uA at -40, 27 and 125 C on ss), and the vco bench fed the ring
       from an ideal 10 uA. With pll_bias in the deck at ss, 1.71 V, -40 C,
       band 0 reaches only 1.212 GHz at 1.25 V.
     - serious
     - Bias current flat within 5 % from -40 to 125 C at each process
       corner. Every bench takes nbias from pll_bias.
     - bias bench, row bias_flat at every corner (tests/test_bias.py for its
       figures). The vco, pump, lock window, loop and jitter decks all take
       nbias from pll_bias.
   * - 16
     - Random jitter estimated at about 69 ps against 12 ps. The ring's
       current comes from the bias diode with 20 fF on nbias, mirrored by
       8 into every header and footer.
     - serious
     - nbias low-passed below 10 kHz in pll_vtoi, mirror gates of at least
       8 um2. The impulse-sensitivity and .noise budget sets the ring length.
     - make osc-noise gives the tail current's noise with the filter in and
       bypassed. make jitter gives the budget at each corner. Both are in the
       jitter budget and the records (Tail current noise). The estimate is still over 12
       ps (the V-I converter's tail references), so the jitter row is in the
       pending list.
   * - 17
     - The loop bench counted lock from edge times, not from the detector.
       At fast the window is 0.415 to 0.456 ns, so a 0.5 ns error counted as
       locked while late was high in the circuit.
     - serious
     - Lock counted from late, sampled as the logic samples it.
     - loop bench, settling run, lock_cycles from late through a kit flop on
       the falling edge of ref_clk (tests/test_loop_measure.py).
   * - 18
     - make loop passed when the loop failed, because the Makefile swallowed
       signoff's status and the CSVs were written before the figures could
       fail.
     - serious
     - make fails when the bench fails.
     - make loop stops when the run fails, and the plot step refuses a run
       without a passing result (tests/test_loop_plot.py).
   * - 19
     - lockwin_judged could not fail. The bench aborted unless 0.3 ns was
       early and 1.5 ns late, and judged 0.9 ns against the window that the
       same bench bisected.
     - serious
     - Every error judged against the 1 ns lock limit, misjudged cases
       counted.
     - lock window bench, row lockwin_judged, with the fixed cases and every
       bisection step judged. tests/test_lockwin.py runs the bench on a
       stand-in detector.
   * - 20
     - pfd_reset was judged on the mean of the up and dn pulses, so 140 and
       260 ps passed as 200.
     - minor
     - The narrower and the wider pulse are bounded separately.
     - rows pfd_reset (narrower pulse) and pfd_reset_wide (wider pulse) on
       the detector bench pfd, and a test with unequal widths in both
       orders (tests/test_pfd.py). The planted fault
       pfd_reset_delay_removed fails pfd_reset.
   * - 21
     - Measurement code outside measure.py had no tests (window bisection,
       the pump's zero crossing and slopes, vco.figures_of, the loop's
       final-value window).
     - serious
     - Pure functions with known-answer, both-order and garbled-input tests.
     - tests/test_lockwin.py, tests/test_pump.py, tests/test_vco_figures.py and
       tests/test_loop_measure.py.
   * - 22
     - The pump bench measured at code 8 with the output at vdd/2, while the
       1.2 GHz loop runs codes 6 to 7 at its lock voltage.
     - minor
     - Measure at the preset band's code and lock voltage of the corner.
     - pump bench at the band and pump code of the search and gain
       calibration (Python copy) and the band's lock voltage, rows
       pump_slope_up, pump_slope_down and reference_spur, and the operating
       point tests in tests/test_pump.py.
   * - 23
     - CI took 238 CPU minutes, so on 2 cores it would pass the 120-minute
       limit before the verdict.
     - serious
     - The specification's two runs in CI, the full transistor loop as a
       make target with recorded results.
     - loop bench as the settling run and the ten-cycle transistor run, and
       the whole transistor loop as make loop (the datasheet's Whole
       transistor loop). The CI runs with their cores, wall time and CPU,
       the run pinned to 2 cores among them, are in the records (CI runs).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - An nbias filter below 10 kHz has a time constant of at least 16 us.
       After a reset of 256 cycles nbias stands at 27 % of its value, so the
       first search ends on code 0 with cal_fail.
     - serious
     - The filter's resistor is bypassed while the bias starts, reset ends
       after a count that covers the rest at the slow-cold crossing, and the
       bias stays on in standby.
     - pll_vtoi bypasses the nbias filter while bias_start is high (256
       reference cycles), and reset ends at 384 cycles. Bias bench rows
       nbias_settle at every corner and nbias_settle_cold at slow with -40 C.
       The model bench's row model_bias_wait checks that the cold start
       waits for the bias settling fitted in the same run.
   * - 25
     - The icp table took N = 24 for every band, so N = 16 runs at g = 1.77
       at tt and about 1.97 at fast, where the margin is 54.5 degrees.
     - serious
     - Each band's code from the ratio it serves at vcal.
     - benches/pllbench/icp_table.py takes each band's ratio at vcal
       (tests/test_vco_icp.py). The model bench prints g for each ratio, and
       its rows phase_margin_n16, _n20 and _n24 use the band and code that
       the logic chooses at each corner.
   * - 26
     - A settling run whose behavioural oscillator still draws 1.2 GHz edges
       costs 50 to 80 % of the whole loop.
     - serious
     - The settling run's oscillator and dividers give fb directly from
       vctrl, and each bench fits only what it uses.
     - loop bench, settling run on rate stand-ins that give fb from vctrl,
       fitted in the same run. CI's CPU and the 2-core record are in the
       records (CI runs).
   * - 27
     - A sentence still gave 5 fF a ring node until drawn.
     - minor
     - One statement of the floorplan estimate.
     - None needed. The estimate is stated once, in pll_ring.
   * - 28
     - The row key at moves only temperature, supply and load, and a row
       without corners runs at all three corners.
     - minor
     - Crossing rows narrowed with corners. The passives crossing is a
       recorded make target.
     - rows range_high_cold, bank_ratio_cold, band_top_at_vcal_cold,
       nbias_settle_cold, pfd_reset_cold and pfd_reset_wide_cold with
       corners = ["slow"]. make crossing-passives and make crossing-checks
       run the passives crossings and the check decks, recorded in the
       records (Crossings). The cases that miss stand in the pending list.

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The settling row holds at slow only for fb leading. With fb lagging
       by 2 ns the settling deck at slow settles in 59 cycles, because the
       ring's drift after run (about 4 MHz over 2 us) helps one sign and
       hurts the other.
     - serious
     - The slow node was the bank's floating off plates, which are now tied
       to their ring node, and the loop bench's stand-in no longer needs a
       drift. The settling run steps 2 ns of each sign from the band and
       pump code that pll_ctrl's cold search picks around the model on the
       corner's fits, and the model's step does the same. g is centred by
       the gain calibration (rows 30 and 41).
     - drift bench, rows drift_after_run and drift_phase at tt, slow and
       fast. Loop bench rows settling, static_error and model_agreement on
       the worse sign at every corner; model bench rows on the worse sign.
   * - 30
     - The pump code table widens the gain spread over corners (g of 0.80
       to 0.89 at slow and 1.30 to 1.87 at fast).
     - serious
     - The fallback of the finding, as finding 41 fixes it: pll_ctrl
       measures K of the chosen band by slip counts at vedge_lo and
       vedge_hi and sets the ratio's pump code for g = 1.15 from three
       times the count at vedge_hi less the count at vedge_lo, with a
       weighted secant factor of 0.775.
     - Logic bench, every calibration and its band checked against the
       Python copy of the search and the rule on the case's fits, with
       three cases on the extracted ring's fits of the sign-off run of
       b93bd50. g of 0.920 to 1.285 on those fits and on the model bench's
       fits at the slow-cold and fast-hot crossings (``make gain-table``
       on c607f2e). The
       model bench prints g and the margin of each ratio with the codes the
       logic chose, under rows loop_gain_min and loop_gain_max.
   * - 31
     - The band search prefers the faster band, because the first fb edge
       trails by the wake latency.
     - serious
     - The neighbours are compared by an error that allows for the wake
       latency on each side (control logic document, Band search).
     - Logic bench cases latency_slow, latency_slow_fitted and
       latency_slow_mirror. The comparison by first sample chose the
       +3.9 % band in latency_slow_fitted at 0 and 250 ps.
   * - 32
     - The logic samples late on the rising reference edge that clears it.
     - serious
     - pll_ctrl samples late on the falling edge with up and dn, then
       synchronises it. The model clears late after the fitted clear delay
       lockwin_clear_s (245.6, 325.1 and 179.4 ps at tt, slow and fast),
       and a verdict that ends inside the clear lands after it. The flow
       constrains late with up and dn as an input launched at the rising
       edge, 0.2 to 4.0 ns, and captured on the falling edge.
     - Logic bench, every case at 0, 250 and 500 ps of clock-tree delay; the
       rising-edge sample failed 35 and 36 checks at 250 and 500 ps. Model
       tests of the clear delay and of a verdict closed by the reference
       edge. Flow bench, rows flow_setup_slow to flow_hold_fast, with late's
       input delay in flow/pll_ctrl.sdc (control logic document, Stock
       flow).
   * - 33
     - Relock is 1.11 to 1.53 us, over the 1 us stretch row.
     - serious (stretch row)
     - In pll_ctrl: the long-standby preset only after 2^16 cycles
       (finding 42), a 5-cycle preset from inside the taps (finding 43) and
       the nearer band (finding 31), and g from the gain calibration
       (findings 30 and 41).
     - Rows relock_standby and relock_rate with their stretch rows printed.
       In the CI run of 1fcaf85 every relock is within 1 us: 0.95, 0.85 and
       0.81 us at tt, slow and fast at worst, and at tt 0.15 us of preset,
       0.43 us acquiring and 0.37 us of lock count. Before the calibration
       (CI run of 29fd50c) slow gave 1.13 us after the 50 ms standby.
   * - 34
     - Random jitter of 24.9 ps at tt. The ring's whole current passed
       through references of 0.5 to 1.4 um2 after the fixed-plus-tuning sum.
     - serious
     - Split tail. 14 of the 20 fingers of each header and footer sit on
       fixed lines, each held by its own two-finger diode of large area,
       and only 6 fingers on the tuning lines, whose diodes and fingers run
       at twice the length. The RC filter of the plan on the fixed lines
       was built and taken out again (design failures, "Filtered fixed
       lines drifting after run").
     - Model bench, row jitter at tt, slow and fast. The tail noise check
       (make osc-noise) reads all four lines. The range and span rows at
       the slow-cold crossing and with the drawn wire load are recorded in
       the records (Crossings).
   * - 35
     - The tail noise check passed at -125 dB/Hz and read only ntail.
     - minor
     - The check weights all four lines by their finger ratios and takes
       its limits from the jitter budget (-137 dB/Hz for 12 ps, -149 dB/Hz
       for the 3 ps goal).
     - make osc-noise at tt, slow and fast (the records, Tail current
       noise).
   * - 36
     - The model's settling window row fails on the tail whatever the
       gain, and two pending reasons were wrong.
     - minor
     - The model's step runs 300 cycles of each sign and judges settling
       against the final value of cycles 191 to 200. Row
       model_settling_window now requires that judgement to equal the one
       against cycles 291 to 300, for the nominal step and those at
       g = 0.9 and 1.4.
     - Model bench rows model_settling_window, model_settling_low_gain and
       model_settling_high_gain at every corner; unit tests of the final
       windows and of the worse sign in both orders.
   * - 37
     - model_agreement compares the model with a settling run fitted from
       the same data, so a disagreement with the whole transistor loop is
       invisible to the row.
     - minor
     - The drift is removed (row 29). The whole transistor loop is run
       with make loop at tt, slow and fast on the extracted ring and
       compared with the model bench on the same analog blocks.
     - The recorded whole-loop runs, the datasheet's Whole transistor
       loop.
   * - 38
     - The documents disagree and the README table marks no row met or
       missed.
     - serious for users
     - The datasheet's electrical characteristics are the one results
       table, with a mark, a source and a bench on every row, and the
       README carries the same table. Both are written from one sign-off
       run by benches/pllbench/results.py. Run records are kept in one
       records file. The plan's constants and the code table's reader
       stand in benches/pllbench/plan.py, and the benches import in layers
       above it.
     - tests/test_results.py for the table's generator, tests/test_layers.py
       for import circles and for model/ importing no bench, and
       tests/test_plan.py for the model's copies of the plan's constants.

Review of the plan revised after the logic, model and corners
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Every run edge kicks a filtered fixed line by 0.34 to 1.2 mV, which
       decays with a time constant near 22 us.
     - serious
     - The fixed lines carry no filter. Each is held by its own diode, so a
       kick decays in nanoseconds. The bypass of the plan was built and
       failed (design failures, "Filtered fixed lines drifting after run").
     - drift bench at tt, slow and fast. The bench also bounds what the
       remaining filtered line (nbias_filtered) still holds at the end of
       its 3 us run.
   * - 40
     - A large error that decays fast passes the 0.2 us frequency bound but
       adds 1.35 ns of phase.
     - serious
     - The integral of the relative frequency error from run to 2 us is
       bounded under 0.1 ns.
     - drift bench, row drift_phase at tt, slow and fast, and the loop
       bench's settling on both signs (row 29).
   * - 41
     - A pump table indexed by band offset reads temperature as process.
     - serious
     - Gain calibration in each search, the code retained per ratio in
       registers 0x05 to 0x07, reset value 8. The per-band table of
       pll_ctrl is gone.
     - Logic bench (calibrations, register contents, case gain_low for a
       gain out of range). The margins at the crossings and the loop
       searched at one temperature end and run at the other are not run
       yet.
   * - 42
     - Skipping the long-standby preset unless vhi or vlo is set misses a
       vctrl carried from one tap to the other.
     - serious
     - pll_ctrl presets after a standby of more than 2^16 cycles.
     - Logic bench cases standby_under and standby_over (2^16 - 1 and
       2^16 + 1 cycles). The model bench's relock cases of a standby of
       2^16 + 1 cycles at every ratio and of 50 ms at N = 24, each through
       the preset wake with the corner's fitted leakage, under rows
       relock_standby and relock_standby_stretch.
   * - 43
     - A 2-cycle preset can't reach vcal from inside the taps.
     - serious
     - A preset that begins with vhi and vlo low lasts 5 cycles, and one
       from outside the taps 8 cycles once vctrl is back inside.
     - Logic bench cases rate_changes, standby_over and registers (5
       cycles) and drift_vhi (at least 8). The preset's end voltage in the
       model's relock case is not built yet.

Found after sign-off
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - On extracted kit cells the window's clear can't reset its flag flop,
       so late stays high and lock is never declared.
     - serious
     - Extracted kit cells in every bench, and a four-stage clear.
     - Row lockwin_clear; make lockwin-clear-check.
