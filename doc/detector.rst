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
capacitance would slow the second edge. By De Morgan's law a NOR on the
taps, delayed by two inverters, and a NOR with NOT run give the same
function:

   both = NOR(NOT qup, NOT qdn) = qup AND qdn

   rstd = NOR(both, NOT run) = NAND(qup, qdn) AND run

The netlist calls the path the NAND reset for this reason. The table gives
its stages in order of their place in the reset path.

.. list-table::
   :header-rows: 1

   * - Instance
     - Built from
     - Output
   * - xutap, xdtap
     - inv_1
     - uk = NOT qup, dk = NOT qdn
   * - xrunb
     - inv_1
     - runb = NOT run
   * - xboth_p1, xboth_p2, xboth_n1, xboth_n2
     - pfet_01v8 and nfet_01v8
     - both = qup AND qdn
   * - xdelay1_n, xdelay1_p, xdelay2_n, xdelay2_p
     - pfet_01v8 and nfet_01v8
     - both_late, both delayed by two inverters
   * - xrst
     - nor2_2
     - rstd = NAND(qup, qdn) AND run

The NOR and the delay pair are built from standard-vt devices and not from
kit cells. The kit cells pull up through hvt devices, whose delay at the
slow-cold crossing (ss, 1.71 V, -40 C) is 1.7 to 1.8 times that at the fast
corner, and that spread nearly fills the window of 150 to 300 ps, whose ends
differ by 2 times. In single-stage runs outside the project, standard-vt
pull-ups spread 1.5 to 1.6 times over the same corners, while the falling
edges of the path (the taps, the first delay inverter and xrst) spread about
2 times. The first delay inverter therefore has a strong pull-down and a
minimum pull-up, whose edge only releases the reset. The second has a wide
pull-up, whose sharp edge shortens the fall of xrst, the longest stage of
the path.

The fb input also drives xfbload, an inv_1 whose output is left open. It
matches the lock window's inv_1 on ref, so that ref and fb reach the flops
together when their sources switch together. Without it the fb edge came 8
ps ahead at fast and 12 ps ahead at the slow-cold crossing, and the two reset
pulses differed by that much (design failures document, Detector reset pulse
too long at the slow-cold crossing).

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
inverting taps, the NOR and its delay pair and xrst are replaced by one
a21oi_2 on qup, qdn and NOT run, so rstd falls one gate after the second
flop output. The [[fault]] entry of signoff/pll.toml expects it to fail row
pfd_reset. With the patch the narrower pulse is 77 to 139 ps at the three
corners and 0 at the slow-cold crossing, a dead zone, so the row fails at
every corner (the records, Planted faults).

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

Clear of late
-------------

late comes from a kit dfrtp_1 clocked at the end of each comparison. Its
data input is the delayed comparison ORed with late itself, so the glitches
of the reset edges, which clock the flop again, can't clear a verdict. A
clear on each rising reference edge resets the flop. The logic reads late
at the falling reference edge, so each reading covers the comparisons of
one reference edge.

Between comparisons the flop's clock is high, and its reset then has to
pull the master latch up through two series hvt devices. The clear
therefore runs through four long-channel stages. It must still end before
a comparison that the reference edge closes clocks the flop, which it does
by 140 ps at the fast-hot crossing and more elsewhere (design failures
document, late stuck high on the extracted kit cells).

The lock window bench runs a 2 ns comparison of each sign, each followed by
four comparisons without error, with the reference through the loop
bench's clkbuf_4 and 100 ps edges. None of the eight may read late at the
falling reference edge (row lockwin_clear). The check deck
benches/lockwin_clear.sp (``make lockwin-clear-check CORNER=...``) measures
the window's clear and sweeps the clear of a copy of the flop, with its
clock and data high, in 25 ps steps up to 600 ps. It fails when the clear is under 1.3
times the shortest one that resets the flop. Its figures at the corners and
crossings are in the records (Crossings).
