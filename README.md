# PHY clock PLL on SKY130

This is transistor-level clocking IP for the PHY of a wide stacked-memory interface. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by 16, 20 or 24 to give 800, 1000 or 1200 MHz, at 1.8 V ± 5 % from −40 to 125 °C. The PHY changes rate often and parks the loop in standby between bursts, so the loop is built for fast relock: it keeps one searched band code per ratio and wakes phase-aligned, restarting the ring and the divider together on a reference edge, so relock is a small phase step that settles linearly.

Every analog block is a hand-written SPICE subcircuit on the kit's devices and standard cells, simulated in ngspice with junction areas. The ring and its band banks are drawn in Magic and simulated from their extracted netlists; the other blocks carry estimated wire loads. No ideal source, switch, delay or amplifier stands in or between the blocks. The control logic pll_ctrl is synthesisable SystemVerilog clocked from the reference, and the loop model is real-number SystemVerilog run in Icarus.

## Block diagram

```
 pll_ctrl (ref_clk domain): sequencer, band search, lock and loss of lock, code tracking, registers
     │ run, bias_start, cp_en, preset, vsel, icp, band, sel                 ▲ up, dn, late, vhi, vlo
     ▼                                                                      │
 run_req ──► wake flop (ref_clk) ──► run ──────────────────────────────┐    │
                                                                        │    │
 ref_clk ─┬─► pll_pfd ─ up/dn ─► pll_cp ──► pll_filter ── vctrl ──► pll_osc ───────────────► clk_out
          │      ▲   └─► pll_lockwin ─► late   ▲ idle          │     (pll_vtoi, pll_ring,      (200 fF)
          │      │                     pll_cp_amp   pll_vmon ─► vhi, vlo   3 × pll_bank,      │
          │      │                                                       pll_buffer)        │
          │      └───────────── fb ◄── pll_counter (/8, /10, /12) ◄── pll_div2 ◄────────────┘
          └─► pll_vmon clock        pll_bias feeds the pump, amplifier, V-I converter and the vdd taps
```

| Block | Netlist | Content | Bench | Sign-off rows |
|---|---|---|---|---|
| pll_bias | analog/pll_bias.spice | beta multiplier and a threshold-referenced core in equal shares, flat within 4 % over temperature, poly ladder taps at 0.3, 0.375, 0.5, 0.625 and 0.7 of vdd | bias | bias_flat, bias_startup, nbias_settle, nbias_settle_cold |
| pll_pfd | analog/pll_pfd.spice | two kit flops with a NAND reset, held in reset while run is low | pfd | pfd_reset, pfd_reset_wide, pfd_reset_cold, pfd_reset_wide_cold |
| pll_lockwin | analog/pll_lockwin.spice | XOR of up and dn, sampled at the end of each pulse through a 0.6 ns delay | lockwin | lockwin_early, lockwin_late, lockwin_judged |
| pll_cp | analog/pll_cp.spice | current-steering pump, 4-bit DAC in 12.5 µA steps, reference current from vdd/2 across the filter's resistor type | pump | pump_slope_up, pump_slope_down, static_error_mismatch, reference_spur |
| pll_cp_amp | analog/pll_cp_amp.spice | unity-gain amplifier on the idle node, presets both filter nodes to a tap | pump | as pll_cp |
| pll_filter | analog/pll_filter.spice | 7.0 kΩ poly, 57 pF and 1.9 pF MIM, 5 pF MIM on the idle node | filter, pump, loop, model | filter_margin_plan, as pll_cp, loop rows, model rows |
| pll_vtoi | analog/pll_vtoi.spice | split tail: fixed lines nfix and pfix each held by a two-finger diode, tuning lines ntail and ptail from a degenerated pair, nbias low-passed near 7 kHz with a bypass while bias_start is high | vco, model (jitter), `make osc-noise` | vco rows, jitter |
| pll_ring | analog/pll_ring.spice, layout/pll_ring.tcl | three current-starved stages, each header and footer of 14 fixed and 6 tuning fingers, stopped in a defined state by run; drawn, and simulated from its extraction | vco, drift, ring (signoff/ring.toml) | range_low, range_high, band_overlap, band_span, range_high_cold, drift_after_run, drift_phase, range_high_drawn, drc, lvs |
| pll_bank | analog/pll_bank.spice, layout/pll_bank.tcl | 5-bit binary MIM bank on each ring node, code 0 fastest, each off plate tied to its node; drawn, and simulated from its extraction | vco, drift, ring (signoff/ring.toml) | drc, lvs, bank_ratio, band_top_at_vcal, band_bottom_at_vcal, bank_ratio_cold, band_top_at_vcal_cold, drift_after_run, drift_phase |
| pll_buffer | analog/pll_buffer.spice | tapered inverter chain into 200 fF, dummy taps on the other ring nodes | vco | clock_edge |
| pll_osc | analog/pll_osc.spice | the oscillator group: pll_vtoi, pll_ring, three pll_bank and pll_buffer | vco, loop, drift | as its blocks |
| pll_div2 | analog/pll_div2.spice | TSPC divide-by-2 with reset | loop, `make divider-check` | loop_count_min, loop_count_max |
| pll_counter | analog/pll_counter.spice | TSPC Johnson counter of 4, 5 or 6 stages, first fb edge after exactly N periods | loop, `make divider-check` | as pll_div2 |
| pll_vmon | analog/pll_vmon.spice | two clocked comparators of vctrl against 0.375 and 0.625 of vdd | `make vmon-check` | none yet |
| pll_core | analog/pll_core.spice | top level of the analog blocks and the wake flop | loop | lock_typical, lock, settling, static_error, power, model_agreement, loop_count_min, loop_count_max, loop_correction_sign |
| pll_ctrl | rtl/pll_ctrl.sv | sequencer, band search, gain calibration of the pump code, lock detection, code tracking, standby counter, registers | logic | logic_bench, logic_cal_fail, logic_reset |
| loop model | model/*.sv, benches/pllbench/fits.py, benches/pllbench/model.py | real-number model of every block, fitted at each corner from the blocks' own simulations, with pll_ctrl's RTL around it | model | phase_margin_n16, _n20, _n24, relock_standby, relock_rate, cold_start, jitter, and the model's own checks (model_settling_window, model_margin_low_gain, model_margin_high_gain, model_settling_low_gain, model_settling_high_gain, loop_gain_min, loop_gain_max, model_bias_wait) |

The loop model, its runner and tests are in model/, with the jitter budget and the loop equations beside them. The model bench fits the model at each corner from the blocks' own simulations (benches/pllbench/fits.py) and runs pll_ctrl around it. Four planted faults (tests/faults/) must each fail an item: the filter resistor halved fails filter_margin_plan (the filter bench's phase margin in the plan's loop), the detector's reset delay removed fails pfd_reset, the band search's direction swapped fails the logic bench's cold searches of the three ratios (an own test), and a bank switch drawn 2 % narrow fails LVS in signoff/ring.toml. The ring and its bank are drawn in Magic (doc/ring_layout.rst), and `make layout` writes their GDS and extracted netlists under build/. The stock flow is not built yet. signoff/pending lists them with every row not yet met.

## Results

The figures in this table come from one run of `.ci/run` on a clean clone of commit 1fcaf85, which ran `signoff run` on signoff/pll.toml and signoff/ring.toml. The ring and its three banks are simulated from the sign-off's extraction of their layout (capacitance only), and every other block from its schematic, so a row marked "extracted" stands on the drawn ring. The loop rows come from the loop bench: the settling run at N = 24 for 100 reference cycles from the band and pump code that pll_ctrl's search picks around the model on the corner's fits, once with fb leading by 2 ns and once lagging by 2 ns and judged on the worse, with the oscillator and both dividers as rate stand-ins fitted in the same run on the extracted ring and every other block on transistors, then ten transistor cycles started in lock for power, the count and the sign of the correction. Lock is counted from late as the logic samples it. The drift rows come from the drift bench, which wakes the oscillator group after a standby of any length and judges its frequency and phase against its final frequency. The model rows come from the real-number model on block fits measured in the same run, with pll_ctrl's RTL around it. The sign-off prints them as "on the schematic" because the model's own cell, the filter, is not drawn, but its oscillator fits come from the extracted ring. A row marked "project" is one of the project's own.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band (GHz), extracted | at most 0.8 | 0.390 | 0.314 | 0.493 | vco |
| Highest frequency of the fastest band (GHz), extracted | at least 1.2 | 1.738 | 1.427 | 2.169 | vco |
| Highest frequency at ss, 1.71 V, −40 °C (GHz), extracted, project | at least 1.2 |  | 1.396 |  | vco |
| Smallest overlap of adjacent bands (%), extracted | at least 10 | 35.4 | 30.0 | 39.4 | vco |
| Smallest band span (%), extracted, project | at least 22 | 41.0 | 37.2 | 43.9 | vco |
| Bank ratio at vcal, extracted, project | at least 2.9 | 3.11 | 3.27 | 3.02 | vco |
| Band 0 / band 31 at vcal (GHz), extracted, project | 1.2 / 0.8 | 1.558 / 0.501 | 1.290 / 0.395 | 1.930 / 0.639 | vco |
| Band 0 at vcal and bank ratio at ss, 1.71 V, −40 °C, extracted, project | 1.2 GHz, 2.9 |  | 1.231, 3.24 |  | vco |
| clk_out edge into 200 fF (ps), extracted ring, project | at most 100 | 69.6 | 83.3 | 59.9 | vco |
| Frequency error from 0.2 us after a wake (%), extracted, project | at most 0.05 | 0.0078 | 0.0061 | 0.0024 | drift |
| Phase gathered from run to 2 us after a wake (ns), extracted, project | at most 0.1 | 0.027 | 0.033 | 0.020 | drift |
| Bias current over -40 to 125 C, worst deviation (%), project | at most 5 | 3.54 | 3.26 | 3.82 | bias |
| Tail current error at the end of reset (%), project | at most 1 | 0.025 | 0.007 (−40 °C: 0.38) | 0.033 | bias |
| Cycles locked at the end of the run, worse sign | at least 16 | 96 | 97 | 96 | loop |
| Settling of a 2 ns step to 100 ps, worse sign (cycles) | at most 40 | 31 | 28 | 29 | loop |
| Static phase error, cycles 91 to 100, worse sign (ps) | at most 150 | 26.0 | 25.8 | 17.8 | loop |
| Model against the settling run, over 40 cycles, worse sign (% of the step) | at most 20 | 4.0 | 4.2 | 1.8 | loop |
| Ring periods per reference cycle, project | exactly 24 | 24 | 24 | 24 | loop |
| Power at 1.2 GHz with 200 fF (mW) | at most 14 at tt | 9.23 |  |  | loop |
| Static phase error with mismatch, worst of 8 samples (ps) | at most 150 | 36.5 |  |  | pump |
| Reference spur (dBc) | at most −35 | -75.5 | -84.8 | -91.0 | pump |
| Pump gain, lagging / leading side (% of Icp), project | 95 to 105 | 99.5 / 99.9 | 102.1 / 102.5 | 99.0 / 96.9 | pump |
| Lock window, fb leading / lagging (ns), project | 0.4 to 1.0 | 0.567 / 0.610 | 0.810 / 0.865 | 0.416 / 0.452 | lockwin |
| Detector reset pulse, narrower / wider (ps), project | 150 to 300 | 209 / 222 | 266 / 284 (−40 °C: 307 / 326, missed) | 169 / 181 | pfd |
| Phase margin at N = 16 / 20 / 24 (degrees), model | at least 55 | 61.7 / 61.7 / 61.8 | 59.2 / 61.3 / 58.3 | 60.7 / 60.7 / 60.8 | model |
| Filter's phase margin at N = 24 in the plan's loop (degrees), project | at least 55 | 62.2 | 59.9 | 60.6 | filter |
| Loop gain g at N = 16 / 20 / 24 with the calibrated pump codes, model, project rows loop_gain_min and loop_gain_max | 0.9 to 1.4 | 1.08 / 1.10 / 1.07 | 1.25 / 1.07 / 1.33 | 1.12 / 1.11 / 1.08 | model |
| Relock after standby, worst case (us), model, stretch figure 1 | at most 2 | 0.91 | 0.81 | 0.77 | model |
| Relock after a rate change, worst of six (us), model, stretch figure 1 | at most 2 | 0.95 | 0.85 | 0.81 | model |
| Ratios locked after a cold start, model | 3 | 3 | 3 | 3 | model |
| Settling judged on cycles 191 to 200 / 291 to 300, worse sign, model, project | equal | 33 / 33 | 29 / 29 | 29 / 29 | model |
| Settling of the step with the pump scaled to g = 0.9 / 1.4, worse sign (cycles), model, project | at most 40 | 37 / 27 | 40 / 28 | 33 / 25 | model |
| Integrated jitter 10 kHz to 25 MHz (ps), estimate | at most 12 | 6.32 | 5.21 | 7.39 | model |
| Logic bench failures over every case at 0, 250 and 500 ps of clock-tree delay, cal_fail case flagged, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 |  |  | logic |

`signoff run signoff/ring.toml` signs the drawn cells themselves: zero DRC errors in KLayout's and Magic's rules, an LVS match for pll_ring and pll_bank, and range_high_drawn (the extracted ring with its three extracted banks, biased through pll_bias and pll_vtoi) at 1.739, 1.427 and 2.171 GHz at tt, slow and fast, in the same run. That bench simulates the extraction with every finger as its own device, and the other benches merge the parallel fingers (doc/ring_layout.rst). The wiring capacitance of each node and the extracted-over-schematic frequencies are in doc/ring_layout.rst.

Random jitter is an estimate, not a simulated figure, because ngspice has no periodic noise analysis and its devices are silent in transient. The model bench's budget combines the ring's impulse sensitivity from 20 charge kicks with .noise at the cycle's bias points and the fitted loop's transfer. The split tail brought it from 25.1, 30.9 and 22.3 ps on the schematic to the figures above: 14 of the 20 fingers of every ring header and footer sit on fixed lines held by their own large diodes, and only the tuning share passes through the degenerated pair and its mirrors, whose diodes and fingers run at twice the first length. The three attempts are in doc/design_failures.rst. The slow-cold reset pulse stands in signoff/pending. The model judges settling against the final value of cycles 191 to 200 of a 300-cycle step of each sign, and its window row requires the same count against cycles 291 to 300 (doc/loop_model.rst). Relock after standby includes a 50 ms standby on the slow corner's fitted leakage. With the gain calibration and the latency-fair search every relock is within the 1 us stretch figure; the worst, 0.95 us after a rate change at tt, is 0.15 us of preset, 0.43 us acquiring and 0.37 us of lock count.

The whole transistor loop is run outside sign-off with `make loop CORNER=...`. Its figures on the drawn ring, beside the model's, with their CPU time, are in doc/loop_records.rst. The crossings of the corners' ranges are recorded in doc/crossings.rst, and the cases that miss there stand in signoff/pending.

Time of each bench in the same run, all corners together, in minutes: vco 15.0, pump 20.1 (three corners and 8 mismatch samples at tt), lockwin 4.7, pfd 0.6, filter under 0.1, loop 47.0, drift 13.6, model 22.9, bias 0.8, logic 10.1. Each is the sum of its run folders' wall times with one thread a run, on a machine fully loaded by the run, so it is close to the bench's CPU. The three planted faults of signoff/pll.toml then took 33 s of wall time, and the layout fault of signoff/ring.toml 2 s; each was caught. The whole `.ci/run` took 21.2 minutes on 8 cores and 138.3 minutes of CPU (8202 s user, 96 s system), within the 160 CPU minutes that CI is allowed. Against the run of b93bd50 (134.1), the loop bench's second step sign and its fits for the logic's band came to about 8 more minutes after the drift run was dropped, the logic bench's three clock delays and gain calibrations to about 8, and the model's 300-cycle steps of both signs and the long-standby cases to about 2, while the search fault now runs a short own test instead of the whole logic bench. No 2-core run was made.

The plots in doc/ are at tt: the tuning curves of all 32 bands on the extracted ring and banks (doc/vco_tuning_tt.png, `make plots` on 85cf641, which gives the same tt figures as the sign-off run), the lock transient of the whole transistor loop on the drawn ring (doc/lock_transient_tt.png, `make loop CORNER=tt` on c0e2717), the layout of the ring and bank (doc/ring_layout.png, from the GDS of `make layout`) and the phase noise by source (doc/phase_noise_tt.png, an estimate, `make jitter` on ec14384 on the schematic ring, not run again).

## Set-up and use

The project needs the tools that this machine carries: ngspice, Icarus Verilog, Magic, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages come from requirements.txt. Two commands set up and run everything on a fresh machine:

```sh
make loop    # main job: the whole transistor loop at tt, with its plot in doc/lock_transient_tt.png
make test    # tests: unit tests, then signoff run on every configuration in signoff/
```

`signoff run signoff/pll.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

| Target | Runs |
|---|---|
| `make vco`, `make pump`, `make lockwin`, `make pfd`, `make filter`, `make bias`, `make logic` | one sign-off bench at one corner (`CORNER=tt`, `slow` or `fast`) |
| `make loop-runs` | the sign-off loop bench at one corner |
| `make loop`, `make loop-settling` | the whole transistor loop of 100 cycles outside sign-off (fails on a missed loop row), and the settling run on rate stand-ins alone, fitted as the loop bench fits it |
| `make crossing-passives BENCH=...`, `make crossing-checks` | the sign-off benches at the passives crossings, and the check decks at the four crossings (doc/crossings.rst) |
| `make loop-behavioural`, `make loop-swap BLOCKS="pll_ring pll_vtoi"` | the closed loop from behavioural stand-ins and chosen transistor blocks |
| `make layout` | the drawn ring and bank: GDS in build/gds/ and the sign-off's extraction in build/extracted/, which every oscillator bench simulates |
| `make osc-noise`, `make jitter` | the tail current's noise, and the jitter budget |
| `make divider-check`, `make cp-amp-check`, `make cp-match-check`, `make vmon-check` | the plain check decks |
| `make icp-table`, `make gain-table` | the pump code table from the oscillator at tt, which the pump bench, make jitter and make loop still use, and the pump codes and g that pll_ctrl's gain calibration gives on the copies in tests/cases of the extracted ring's fits from the sign-off run of b93bd50 and from the model bench at the slow-cold and fast-hot crossings |

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file, pll_osc.spice and pll_core.spice |
| rtl/ | pll_ctrl and its parts |
| model/ | the real-number loop model and its runner, the loop equations, the jitter budget, the pump code table with its generator, and the behavioural SPICE stand-ins |
| benches/ | the bench package (pll_bench.py and pllbench/), the logic bench and plain check decks |
| layout/ | the Magic scripts of the drawn ring and bank, and the layout picture's script |
| signoff/ | the configurations (pll.toml, and ring.toml for the drawn cells), the locked limits and the pending list |
| tests/ | unit tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, control logic, loop model, detector, oscillator, loop and jitter records, crossings, bench time steps, design review table, design failure notes and plots |
