# PHY clock PLL on SKY130

This is transistor-level clocking IP for the PHY of a wide stacked-memory interface. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by 16, 20 or 24 to give 800, 1000 or 1200 MHz, at 1.8 V ± 5 % from −40 to 125 °C. The PHY changes rate often and parks the loop in standby between bursts, so the loop is built for fast relock: it keeps one searched band code per ratio and wakes phase-aligned, restarting the ring and the divider together on a reference edge, so relock is a small phase step that settles linearly.

Every block is a hand-written SPICE subcircuit on the kit's devices and standard cells, simulated in ngspice with junction areas and estimated wire loads. No ideal source, switch, delay or amplifier stands in or between the blocks.

## Block diagram

```
            run_req ──► wake flop (ref_clk) ──► run ──────────────────────────────┐
                                                                               │
 ref_clk ─┬─► pll_pfd ─ up/dn ─► pll_cp ──► pll_filter ── vctrl ──► pll_vtoi ──► pll_ring ──► pll_buffer ──► clk_out
          │      ▲   └─► pll_lockwin ─► late   ▲ idle                │          + 3 × pll_bank            │   (200 fF)
          │      │                     pll_cp_amp          pll_vmon ─► vhi, vlo                        │
          │      └───────────── fb ◄── pll_counter (/8, /10, /12) ◄── pll_div2 ◄────────────────────────┘
          └─► pll_vmon clock        pll_bias feeds the pump, amplifier, V-I converter and the vdd taps
```

| Block | File | Content |
|---|---|---|
| pll_bias | analog/pll_bias.spice | beta multiplier with start-up, 10 µA units, poly ladder taps at 0.3, 0.375, 0.5, 0.625 and 0.7 of vdd |
| pll_pfd | analog/pll_pfd.spice | two kit flops with a NOR reset, held in reset while run is low |
| pll_lockwin | analog/pll_lockwin.spice | XOR of up and dn, sampled at the end of each pulse through a 0.6 ns delay |
| pll_cp | analog/pll_cp.spice | current-steering pump, 4-bit DAC in 12.5 µA steps, reference current from vdd/2 across the filter's resistor type |
| pll_cp_amp | analog/pll_cp_amp.spice | unity-gain amplifier on the idle node, presets both filter nodes to a tap |
| pll_filter | analog/pll_filter.spice | 7.0 kΩ poly, 57 pF and 1.9 pF MIM, 5 pF MIM on the idle node |
| pll_vtoi | analog/pll_vtoi.spice | fixed plus tuning current, tuning share under 40 % |
| pll_ring | analog/pll_ring.spice | three current-starved stages, stopped in a defined state by run |
| pll_bank | analog/pll_bank.spice | 5-bit binary MIM bank on each ring node, code 0 fastest |
| pll_div2 | analog/pll_div2.spice | TSPC divide-by-2 with reset |
| pll_counter | analog/pll_counter.spice | TSPC Johnson counter of 4, 5 or 6 stages, first fb edge after exactly N periods |
| pll_buffer | analog/pll_buffer.spice | tapered inverter chain into 200 fF, dummy taps on the other ring nodes |
| pll_vmon | analog/pll_vmon.spice | two clocked comparators of vctrl against 0.375 and 0.625 of vdd |
| pll_core | analog/pll_core.spice | top level of the analog blocks and the wake flop |

The control logic (pll_ctrl), the real-number loop model, the stock flow and the drawn ring are not built yet. signoff/pending lists them with every row not yet met.

## Results

Every figure below comes from one run of `signoff run signoff/pll.toml`, made by `.ci/run` on a clean clone of commit 401790c, on the schematic netlists (no block is drawn yet, so nothing is extracted). The loop figures come from the loop bench, the whole transistor loop at N = 24 for 100 reference cycles from the preset band and a 2 ns phase error. A row marked "project" is one of the project's own, not one of the specification's.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band (GHz) | at most 0.8 | 0.441 | 0.405 | 0.495 | vco |
| Highest frequency of the fastest band (GHz) | at least 1.2 | 1.788 | 1.600 | 2.091 | vco |
| Smallest overlap of adjacent bands (%) | at least 10 | 26.7 | 20.9 | 35.1 | vco |
| Smallest band span (%), project | at least 22 | 28.9 | 22.6 | 33.1 | vco |
| Bank ratio at vcal, project | at least 2.9 | 2.99 | 3.07 | 2.98 | vco |
| Band 0 / band 31 at vcal (GHz), project | 1.2 / 0.8 | 1.597 / 0.535 | 1.461 / 0.475 | 1.835 / 0.616 | vco |
| clk_out edge into 200 fF (ps), project | at most 100 | 68.9 | 82.1 | 59.1 | vco |
| Cycles locked at the end of the run | at least 16 | 97 | 96 | 98 | loop |
| Settling of a 2 ns step to 100 ps (cycles) | at most 40 | 27 | 26 | 20 | loop |
| Static phase error, cycles 91 to 100 (ps) | at most 150 | 25.5 | 38.9 | 10.9 | loop |
| Power at 1.2 GHz with 200 fF (mW) | at most 14 at tt | 4.26 | | | loop |
| Static phase error with mismatch, worst of 8 samples (ps) | at most 150 | 32.2 | | | pump |
| Reference spur (dBc) | at most -35 | -74.9 | -85.5 | -100.3 | pump |
| Pump gain, lagging / leading side (% of Icp), project | 95 to 105 | 99.0 / 99.9 | 101.2 / 104.0 | 98.5 / 97.2 | pump |
| Lock window, fb leading / lagging (ns), project | 0.4 to 1.0 | 0.567 / 0.615 | 0.813 / 0.865 | 0.415 / 0.456 | lockwin |
| Detector reset pulse (ps), project | 150 to 300 | 214 | 274 | 173 | lockwin |

The phase margin, relock, cold start and model agreement rows need the real-number loop model, and the jitter row needs the jitter budget. Neither is built, so those rows have no figure yet and stand in signoff/pending. No jitter or phase noise estimate has been made. The CPU time of the loop bench's closed-loop simulation in the same run was 2670 s at tt, 2362 s at slow and 2851 s at fast, and the whole `.ci/run` took 55 minutes on 8 cores (238 minutes of CPU). This machine ran about half as fast during that run as an hour before it: the same short deck took 46 s and then 87 s. The run behind the previous version of this table (981241f) needed 608 to 680 s of CPU a corner for the closed loop, and a run of 793e63c on 2 cores took 75.5 minutes.

The plots in doc/ are from the schematic at tt: the tuning curves of all 32 bands (doc/vco_tuning_tt.png, from `signoff sim signoff/pll.toml vco --corner tt`) and the lock transient (doc/lock_transient_tt.png, from the loop bench at tt in the sign-off run of 401790c; `make loop` redraws it from `signoff sim signoff/pll.toml loop --corner tt`).

## Set-up and use

The project needs the tools that this machine carries: ngspice, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages come from requirements.txt. Two commands set up and run everything on a fresh machine:

```sh
make loop    # main job: the closed transistor loop at tt, with its plot in doc/lock_transient_tt.png
make test    # tests: unit tests of the measurements, then signoff run on every configuration in signoff/
```

`signoff run signoff/pll.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Other targets run one bench at one corner while designing (`make vco CORNER=slow`, `make pump`, `make lockwin`), the plain check decks (`make divider-check`, `make cp-amp-check`, `make cp-match-check`, `make vmon-check`), the behavioural loop and the block swaps (`make loop-behavioural`, `make loop-swap BLOCKS="pll_ring pll_vtoi"`), and the pump code table (`make icp-table`).

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file, and pll_core.spice |
| benches/ | the bench package (pll_bench.py and pllbench/) and plain check decks |
| model/ | behavioural stand-ins of the blocks and the pump code table with its generator |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, with inputs in tests/cases/ |
| doc/ | design review table, design failure notes, loop swaps and plots |
