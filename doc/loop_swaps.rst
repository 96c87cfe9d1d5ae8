Loop swaps
==========

The closed loop was brought up on behavioural stand-ins and then moved to
transistors one block group at a time. Each stand-in in benches/behavioural/
has the ports of its block in analog/ and is built from B sources, XSPICE
gates and ideal switches. The bias diodes, the V-I converter's tail diode and
its replica in the ring are kit devices, so the bias voltages that pass
between blocks mean the same on either side of a swap.

benches/pllbench/swaps.py builds one netlist from any mix of the two sets and
runs the deck of the loop bench on it through analog/pll_core.spice. The
targets are:

.. code-block:: sh

   make loop-behavioural
   make loop-swap BLOCKS="pll_filter pll_bias pll_cp pll_pfd"
   make loop-swap BLOCKS=all

Every run is at tt with N = 24 for 100 reference cycles. The band and the
starting lock voltage come from the oscillator bench's functions on the run's
own netlist, and the lock voltage is then refined on the whole core with the
pump off. The same runs, with the reference moved half a period late so that
no reference edge arrives before the first feedback edge, measure the wake
latency from the reference edge after the wake edge to the first fb edge. The
reference edges after the wake edge are then moved by 2 ns plus that latency,
so the first phase error is -2.00 ns. The run fails if
the first error misses -2.00 ns by more than 50 ps. Runs
with the behavioural oscillator take their pump code from a table of that
oscillator's gain (``benches/pllbench/icp_table.py --behavioural``), because
model/icp_table.csv holds the transistor oscillator's bands.

Results
-------

Each row adds the blocks named to the transistor set of the row above. The
CPU time is that of the closed-loop simulation alone. Rows 0 to 6 moved the
reference by a fixed 2 ns, so their first error is 2 ns less the wake latency.
Rows 0 to 5 were run
before the lock voltage was refined on the core, and row 5 used an earlier
ring and V-I converter with pump code 7. Row 6 is the whole transistor loop, then the loop bench of sign-off, with
every block on transistors, band 6, pump code 6 and vctrl starting at
0.915 V.
Its supply power over cycles 91 to 100 is 4.26 mW.

.. list-table::
   :header-rows: 1

   * - Row
     - Blocks added
     - lock_cycles
     - settle_cycles
     - static_error_ps
     - first_error_ps
     - CPU (s)
   * - 0
     - none (``make loop-behavioural``)
     - 98
     - 37
     - 7.7
     - -1713
     - 79
   * - 1
     - pll_filter, pll_bias
     - 98
     - 36
     - 7.8
     - -1713
     - 103
   * - 2
     - pll_cp, pll_pfd
     - 98
     - 35
     - 4.5
     - -1697
     - 256
   * - 3
     - pll_div2, pll_counter
     - 99
     - 18
     - 68.5
     - -1092
     - 579
   * - 4
     - pll_cp_amp
     - 99
     - 17
     - 68.1
     - -1089
     - 670
   * - 5
     - pll_lockwin, pll_vtoi, pll_ring, pll_bank, pll_buffer
     - 100
     - 23
     - 88.8
     - -543
     - 483
   * - 6
     - pll_vmon (``signoff sim signoff/pll.toml loop --corner tt``)
     - 100
     - 5
     - 87.1
     - -622
     - 752

Observations
------------

The transistor divider and counter take about 0.6 ns from run to the first
feedback edge, and the started ring and buffer another 0.55 ns. With a
fixed 2 ns shift this start-up latency was taken off the step, so the loop
saw a first error of about 0.6 ns at tt and 0.2 ns at the slow corner, and
settling got shorter with each of these swaps. The bench now adds the
measured latency to the shift. With the buffered counter output the wake
latency is 1.28 ns at tt, 1.72 ns at the slow corner and 1.00 ns at the fast
corner, and the first error is -2.00 ns at all three. ``--error-ns`` sets
another first error for a swap run.

The static error rose from 5 ps to 68 ps when the counter was swapped in.
Its fb output rises in about 600 ps (10 to 90 %) from a sky130_fd_sc_hd__nor3_1,
and the PFD flop switches later on so slow a clock than at the vdd/2
crossing from which the error is measured. The pump and detector on their own
(row 2) give 4.5 ps.

The oscillator bench then biased the V-I converter from an ideal 10 uA. Its lock
voltage was 7 mV from that of the whole core at tt and 30.5 mV at the slow
corner, where the loop then started with a 1.3 % frequency error and took
58 cycles to settle. The loop bench therefore refines the lock voltage on the
whole core with the pump off before the closed-loop run.
