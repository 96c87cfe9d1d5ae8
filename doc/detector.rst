Phase detector and lock window
==============================

The phase detector, pll_pfd, is two flip-flops with a NAND reset. Each is a
sky130_fd_sc_hd__dfrtp_1 with its data input tied high. The flop on ref sets
qup and the flop on fb sets qdn. Once both are high, the reset clears them
both after a delay that leaves no dead zone. While run is low both flops are
held in reset.

Reset function
--------------

Both flops take the same active-low reset, rstd, which is the NAND of the
flop outputs gated by run:

   rstd = NAND(qup, qdn) AND run

The NAND is built from the inverted taps of the flop outputs, because each
flop output must see one inverter and no reset gate, whose Miller
capacitance would slow the second edge. By De Morgan's law the two NOR
gates on the taps give the same function:

   both = NOR(NOT qup, NOT qdn) = qup AND qdn

   rstd = NOR(both, NOT run) = NAND(qup, qdn) AND run

The netlist calls the two gates the NAND reset for this reason. The table
gives the gates in order of their place in the reset path.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Output
   * - xutap, xdtap
     - inv_1
     - uk = NOT qup, dk = NOT qdn
   * - xrunb
     - inv_1
     - runb = NOT run
   * - xboth
     - nor2_1
     - both = qup AND qdn
   * - xrst
     - nor2_2
     - rstd = NAND(qup, qdn) AND run

The outputs are gated by rstd as well (up = qup AND rstd, dn = qdn AND rstd,
each through a nand2_2 and a driver with its complement). The pulses then
end with the reset edge itself, because the flop's reset-to-output path runs
through a weak pull-up and would otherwise set the pulse width.

Reset pulse
-----------

With the reference and feedback edges together, both up and dn rise and
are ended by the reset. The detector bench measures the narrower and the
wider of the two pulses in that comparison, and each must lie between 150
and 300 ps at every corner (rows pfd_reset and pfd_reset_wide). Bounding
each pulse on its own catches pulses of unequal width, which a mean would
hide.

The detector bench is the command bench pfd of signoff/pll.toml
(benches/pllbench/pfd.py, ``signoff sim signoff/pll.toml pfd``). It uses
the deck of the lock window bench, so the detector drives pll_lockwin, the
pump group, the logic's synchronisers and the estimated wire to the pump.
After the wake edge it runs three comparisons: the feedback edge 50 ps late,
50 ps early, and on time. Each comparison must hold at most one pulse on each
output, ended within a quarter period. An output that stays below half the
supply has a pulse of zero width, because that is a dead zone. The bench
also prints the up/dn skew at zero offset and the net pulse (the corrective
pulse less the other one) at each 50 ps offset. The net pulses differ from
the 50 ps offset by the difference of the up and dn reset pulses. The lock
window bench still prints its own pulse figures for the record.

The figures of every corner are in the datasheet's electrical
characteristics, rows pfd_reset, pfd_reset_wide, pfd_reset_cold and
pfd_reset_wide_cold. The runs that chose the bench's time step are in the
records, Time steps.

Planted fault
-------------

tests/faults/pfd_reset_delay_removed.patch removes the reset delay. The
inverting taps and the two NOR gates are replaced by one a21oi_2 on qup, qdn
and NOT run, so rstd falls one gate after the second flop output. The
[[fault]] entry of signoff/pll.toml expects it to fail row pfd_reset. With
the patch the up pulse no longer reaches half the supply at zero offset, so
reset_ps is 0 at every corner, a dead zone (the records, Planted faults).

Lock window verdicts
--------------------

pll_lockwin sets late for a comparison longer than its window. The window
of each sign (the feedback edge leading or lagging) must lie between 0.4
and 1.0 ns, and lock in the specification means a phase error under 1 ns.
The bench judges every comparison that it runs, at 0.3, 0.35, 0.9, 1.1 and
1.5 ns of either sign and at each bisection step, by these rules:

- An error of 1 ns or more must give late high, because it is out of lock.
- An error under 0.4 ns must give late low, because no allowed window is
  that narrow.
- Between the two either verdict is allowed, but within one sign late must
  not be high for an error smaller than one judged in lock.

Each comparison that breaks a rule counts as misjudged, and the count must
be zero (row lockwin_judged). The window of a sign is the midpoint between
its largest error judged in lock and its smallest error judged late. Where
the fixed cases do not bracket it in that order, the window figure is not
printed and the bench fails.
