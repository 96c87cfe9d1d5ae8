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

RESULTS_TABLE

## Set-up and use

The project needs the tools that this machine carries: ngspice, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Python packages come from requirements.txt. Two commands set up and run everything on a fresh machine:

```sh
make loop    # main job: the closed transistor loop at tt, with its plot in doc/lock_transient_tt.png
make test    # tests: unit tests of the measurements, then signoff run on every configuration in signoff/
```

`signoff run signoff/pll.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

Other targets run one bench at one corner while designing (`make vco CORNER=slow`, `make pump`, `make lockwin`), the plain check decks (`make divider-check`, `make cp-amp-check`, `make vmon-check`), the behavioural loop and the block swaps (`make loop-behavioural`, `make loop-swap BLOCKS="pll_ring pll_vtoi"`), and the pump code table (`make icp-table`).

## Layout of the repository

| Folder | Content |
|---|---|
| analog/ | one subcircuit a file, and pll_core.spice |
| benches/ | the bench package (pll_bench.py and pllbench/) and plain check decks |
| model/ | behavioural stand-ins of the blocks and the pump code table with its generator |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, with inputs in tests/cases/ |
| doc/ | design review table, design failure notes, loop swaps and plots |
