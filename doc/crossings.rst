Crossings
=========

The sign-off corners move process, supply, temperature and the passives
together. The slow corner is ss at 1.71 V and 125 C with resistors and
capacitors high, and the fast corner is ff at 1.89 V and -40 C with them low.
The specification's ranges also allow their crossings, so each block's
shortest bench was run once at four of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Supply
     - Temperature
   * - slow_cold
     - ss
     - high
     - 1.71 V
     - -40 C
   * - fast_hot
     - ff
     - low
     - 1.71 V
     - 125 C
   * - fast_passives_high
     - ff
     - high
     - 1.89 V
     - -40 C
   * - slow_passives_low
     - ss
     - low
     - 1.71 V
     - 125 C

Running a crossing
------------------

slow_cold and fast_hot are sign-off corners with temperature and supply
moved, so signoff runs them directly::

   signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40
   signoff sim signoff/pll.toml BENCH --corner fast --at temp=125 --at vdd=1.71

A row's ``at`` key can't move the passives, so the other two crossings are a
make target::

   make crossing-passives BENCH=bias       (or vco, pump, lockwin; CROSSING=NAME for one)

benches/pllbench/crossing.py writes build/crossings/pll.toml, which is
signoff/pll.toml with the two crossings added as corners, and runs
``signoff sim`` on it at each crossing with the crossing's own temperature and
supply. The model header and the verdict of every row are then signoff's
own, with the passive files swapped against the transistor corner as signoff
does for its slow and fast corners. Mismatch samples are left out
(``--samples 0``). The target fails when a bench fails or a row is missed.

The plain check decks take a crossing's name in place of a corner, for
example ``make divider-check CORNER=fast_hot``. benches/run_deck.sh gets the
header from ``write_header`` in benches/pllbench/ngspice.py, which holds the
four crossings beside the three corners. ``make crossing-checks`` runs the
cp_match, cp_amp, divider and vmon decks at all four crossings, one after the
other (about 2 hours of CPU), and fails at the end if any deck failed.

The slow-cold crossing already has rows of its own in sign-off
(nbias_settle_cold, range_high_cold, bank_ratio_cold and
band_top_at_vcal_cold), and its bias and vco runs below give the other
figures of the same benches.

Runs
----

Every figure below comes from the schematic netlists with the estimated wire
loads. The oscillator group's figures come from the analog blocks and benches
of commit ec14384, the final netlists of the split-tail group. Every other
figure comes from commit 164a604, whose oscillator group had a single tail.
Commit 1518af7, which added the crossing targets, changes neither. Each bench
ran once at each crossing with the commands above, with ``-j 1``, an
``--out`` folder under build/ and, for the pump, ``--samples 0``. At
slow_cold the vco figures come instead from the slow corner's -40 C rows in
the sign-off run of ec14384. The check decks ran through
``benches/run_deck.sh benches/DECK.sp CROSSING`` (the same as
``make divider-check CORNER=CROSSING`` and the other check targets), and the
cp_amp and cp_match decks also at tt, slow and fast for comparison.

Sign-off benches
----------------

A figure outside its row's limit is marked "miss".

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot
     - fast_passives_high
     - slow_passives_low
   * - bias_flat (%)
     - at most 5
     - 3.26
     - 2.93
     - 5.22 miss
     - 6.48 miss
   * - nbias current over temperature (uA)
     -
     - 9.22 to 9.78
     - 10.36 to 10.97
     - 7.77 to 8.56
     - 11.95 to 13.16
   * - bias_startup (ns)
     - at most 4000
     - 2728
     - 1569
     - 1366
     - 1740
   * - nbias_settle (%)
     - at most 1
     - 0.42
     - 0.011
     - 0.040
     - 0.0074
   * - pump_slope_up (%)
     - 95 to 105
     - 98.4
     - 100.9
     - 99.5
     - 101.9
   * - pump_slope_down (%)
     - 95 to 105
     - 102.8
     - 100.4
     - 98.4
     - 103.3
   * - reference_spur (dBc)
     - at most -35
     - -82.8
     - -82.0
     - -100.2
     - -81.2
   * - pump static error without mismatch (ps)
     -
     - 10.3
     - 3.1
     - 13.4
     - 16.3
   * - lockwin_early (ns)
     - 0.4 to 1.0
     - 0.716
     - 0.580
     - 0.416
     - 0.810
   * - lockwin_late (ns)
     - 0.4 to 1.0
     - 0.779
     - 0.622
     - 0.452
     - 0.865
   * - lockwin_judged
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pfd_reset (ps)
     - 150 to 300
     - 309 miss
     - 202
     - 171
     - 267
   * - pfd_reset_wide (ps)
     - 150 to 300
     - 323 miss
     - 210
     - 177
     - 280

The pump bench finds its band, lock voltage and oscillator gain on the
oscillator group, so its figures here, reference_spur among them, are of the
single-tail group of 164a604. It was not run again on the rebuilt group. The
row static_error_mismatch takes mismatch samples, which these runs leave out,
so its nominal figure is given without a verdict.

Oscillator group
----------------

The vco bench ran on the final group of commit ec14384, schematic, with the
netlist's wire loads of 22, 20 and 26 fF on p0, p1 and p2. The ring's headers
and footers are split into 14 fixed fingers on nfix and pfix and 6 tuning
fingers on ntail and ptail, the fixed footers are 0.5 um long, each fixed
sink's drain sits behind 1 kohm and 1.8 pF, and each bank's off plates are
tied to their ring node. slow_cold is the slow corner's bench at -40 C in the
sign-off run of ec14384, where the rows range_high_cold, bank_ratio_cold and
band_top_at_vcal_cold take the figures of range_high, bank_ratio and
band_top_at_vcal. fast_hot ran with the command above (with ``-j 1``), and
the passives crossings with ``make crossing-passives BENCH=vco``. Every row
is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_cold
     - fast_hot
     - fast_passives_high
     - slow_passives_low
   * - range_low (GHz)
     - at most 0.8
     - 0.307
     - 0.467
     - 0.337
     - 0.465
   * - range_high (GHz)
     - at least 1.2
     - 1.672
     - 2.390
     - 2.461
     - 1.960
   * - band_overlap (%)
     - at least 10
     - 34.2
     - 45.3
     - 45.4
     - 32.9
   * - band_span (%)
     - at least 22
     - 44.4
     - 43.4
     - 49.2
     - 35.6
   * - bank_ratio
     - at least 2.9
     - 3.73
     - 3.53
     - 4.86
     - 3.07
   * - band_top_at_vcal (GHz)
     - at least 1.2
     - 1.468
     - 2.162
     - 2.183
     - 1.794
   * - band_bottom_at_vcal (GHz)
     - at most 0.8
     - 0.394
     - 0.613
     - 0.449
     - 0.585
   * - clock_edge (ps)
     - at most 100
     - 82.6
     - 75.2
     - 60.1
     - 83.3
   * - largest band step at vcal (%)
     -
     - 8.11
     - 6.48
     - 10.81
     - 6.24
   * - centring of the bank at vcal (%)
     -
     - -22.4
     - 17.5
     - 1.1
     - 4.6
   * - band nearest 1.2 GHz at vcal
     -
     - 3
     - 11
     - 7
     - 8
   * - gain near 1.2 GHz at vcal (MHz/V)
     -
     - 705
     - 741
     - 799
     - 616
   * - oscillator group power near 1.2 GHz (mW)
     -
     - 6.34
     - 7.53
     - 8.09
     - 7.42
   * - start-up to the first clk_out edge (ps)
     -
     - 535
     - 434
     - 390
     - 507

The gain, power and start-up are those of the band nearest 1.2 GHz, at
1.182, 1.207, 1.199 and 1.216 GHz in the order of the columns. The row with
least margin is bank_ratio at slow_passives_low, 3.07 against 2.9, where the
bank's capacitors sit at their low corner. With capacitors high at
fast_passives_high the bank spans 4.86 between band 0 and band 31 at vcal,
and its largest step of 10.8 % is the widest of any case, while adjacent
bands still overlap by 45.4 %.

Check decks
-----------

These decks have no sign-off rows. Their limits are the block budgets:
cp_amp offset under 10 mV, and the preset within 5 mV of its tap by the end
of each 200 ns step (the deck's own check); pump current within 5 % for
vctrl in vcal +/- 0.2 V and within 10 % over the window, up/down mismatch
under 2 %; comparator offset under 20 mV; first fb edge after exactly N ring
periods, and every edge counted at the ring's highest frequency (the deck
runs 2.5 and 3.5 GHz at every corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - slow_cold
     - fast_hot
     - fast_passives_high
     - slow_passives_low
   * - cp_amp offset, largest over the window (mV)
     - 10
     - 0.85
     - 0.76
     - 0.02
     - 0.19
   * - cp_amp offset at 0.9 V (mV)
     - 10
     - -0.37
     - 0.33
     - 0.01
     - 0.10
   * - cp_amp preset error on the low tap (mV)
     - 5
     - 1.30
     - 0.61
     - 0.30
     - 1.23
   * - cp_amp slowest preset step to 5 mV (ns)
     - 160
     - 144
     - 141
     - 94
     - 143
   * - cp_amp recovery after a pump pulse (ns)
     - 20
     - 16.3
     - 12.6
     - 7.3
     - 12.8
   * - cp_match mismatch, codes 1 / 8 / 15 (%)
     - 2
     - 2.06 miss / 1.50 / 1.29
     - 3.50 miss / 1.71 / 1.49
     - 1.43 / 1.25 / 1.12
     - 2.01 miss / 1.63 / 1.44
   * - cp_match deviation near vcal (%)
     - 5
     - 0.57
     - 0.58
     - 0.74
     - 0.90
   * - cp_match deviation over the window (%)
     - 10
     - 2.11
     - 3.23
     - 2.10
     - 7.49
   * - vmon offset, low / high comparator (mV)
     - 20
     - 4.26 / 1.66
     - 5.26 / 3.26
     - 6.86 / 4.06
     - 4.66 / 2.46
   * - vmon kick on the filter (mV)
     -
     - 0.41
     - 1.03
     - 0.94
     - 0.67
   * - divider, input edges to the first fb edge, N = 16 / 20 / 24
     - exactly N
     - 16 / 20 / 24
     - 16 / 20 / 24
     - 16 / 20 / 24
     - 16 / 20 / 24
   * - divider, fb period in input periods, N = 16 / 20 / 24
     - exactly N
     - 16 / 20 / 24
     - 16 / 20 / 24
     - 16 / 20 / 24
     - 16 / 20 / 24
   * - divider, run to the first fb edge, N = 24 (ps past 24 periods)
     -
     - 940
     - 627
     - 539
     - 895
   * - divider at 2.5 GHz, edges counted per edge given
     - 1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - divider at 3.5 GHz, edges counted per edge given
     - 1
     - no fb edge
     - 1.000
     - 1.000
     - no fb edge

The cp_amp rows come from the amplifier of b2a0589 and the cp_match rows
from the pump of 89e3feb, run by the same make targets as the other decks.
The recovery figure at slow_cold is set by the deck's last pump pulse,
which moves idle by only 12 uV there, and the pulses that move it by 6 to
12 mV recover within 9 ns. For comparison, at tt, slow and fast the cp_amp
offset is at most 0.015, 0.19 and 0.02 mV, every preset step lands within
5 mV, and cp_match gives 1.69, 1.92 and 1.53 % on code 1 and a deviation
over the window of 1.65, 2.14 and 1.94 %.

Cases left open
---------------

The amplifier's offset at fast_hot was mended (Design failures, Amplifier
and monitor), and the pump's mismatch at the corners (Design failures,
Pump). Every other case below stands in signoff/pending with its figure.

pll_bias at both passives crossings. The nbias current over -40 to 125 C
deviates 5.22 % from its mean at fast_passives_high (falling with
temperature) and 6.48 % at slow_passives_low (bowed, low at -40 C), against
5 %. Flatness comes from balancing the rising beta multiplier against the
falling threshold core, and the resistor corners upset that balance
differently at the two crossings. An estimate from the two cores' currents
at -40, 27 and 125 C (start-ups of pll_bias alone, a deck not kept in the
project) found no weighting of the two shares, from 0.8 to 1.3 times the
beta multiplier's present one, that brings both crossings under 5 %. More
beta share flattens fast_passives_high and steepens slow_passives_low, and
less does the opposite. A mend needs cores whose temperature slopes track
the passives, which is a redesign of the bias, not a trim. The pump and
lockwin benches (164a604) and the vco bench (ec14384) at both crossings take
their bias from this pll_bias and meet every row.

pll_pfd at slow_cold. The reset pulses are 309 and 323 ps, against 150 to
300 ps, while the fast corner gives 171 and 177 ps. At low supply the ss
gates are slower at -40 C than at 125 C. The pulse is set by kit cells alone,
so any speed-up scales it at every corner, and the spread of 171 to 323 ps
(a ratio of 1.89) leaves a scale factor between 0.88 and 0.93 that fits both
ends, too narrow a margin to count as safe. Three one-cell changes of the
reset path were tried on a cut of the lock window deck with two comparisons
(run outside the project, 390 s of CPU in all). A nor2_2 for xboth gives a
narrower pulse of 144 ps at fast and a wider one of 273 ps at slow_cold,
inv_2 taps give 160 and 308 ps, and a nor2_4 for xrst lengthens both (227
and 428 ps), so none fits both ends. The case is now the pair of rows pfd_reset_cold
and pfd_reset_wide_cold on the detector's short bench (pfd), at slow with
temp = -40. That bench gives 307.1 and 325.6 ps there
(``signoff sim signoff/pll.toml pfd --corner slow``, schematic), and both
rows stand in signoff/pending.

pll_cp_amp at fast_hot. The amplifier held idle 16.4 mV above vctrl at
0.45 V and its preset ended 7.2 mV off the low tap, because its output
pmos worked in weak inversion at ff and 125 C and pushed o1 above the range
of the output-side cascode. The output pmos now runs in moderate inversion,
and the deck gives 0.76 mV and 0.61 mV there on b2a0589.

Divider deck on ss transistors. The divider deck's 3.5 GHz chain gives no fb
edge at slow_cold and slow_passives_low, and the deck fails. It fails the
same way at the slow corner itself (``make divider-check CORNER=slow``, 302 s
of CPU), so this is not a crossing case. The 3.5 GHz case stands for the
runaway at the fast corner, where it passes. On ss transistors the final
ring reaches at most 1.672 GHz at slow_cold and 1.960 GHz at
slow_passives_low over the control window (vco bench, ec14384), and the
2.5 GHz chain counts every edge, but the ring's frequency with vctrl at vdd
was not measured there. The deck runs both chains at every corner, so its
failure at ss is listed in signoff/pending.

pll_cp mismatch. With every bit built from equal units (89e3feb), codes 8
and 15 stay under 2 % at every crossing. Code 1 reaches 3.50 % at fast_hot,
2.06 % at slow_cold and 2.01 % at slow_passives_low. The gain calibration
can't choose code 1 (Control logic, Gain calibration), but the pump code
registers are writable, so the case stands in signoff/pending. The pump
current deviates 7.49 % over the window at slow_passives_low, inside its
10 %.

Not run at the crossings: the loop bench (the whole transistor loop is not a
shortest bench), the jitter budget, mismatch samples of the pump bench, and
the osc_noise deck.

CPU time
--------

CPU seconds of each run (user and system) on the shared machine, whose load
was 7 to 10 on 8 cores during the runs of 164a604 and 1 to 3 during the vco
runs of ec14384. The vco bench at slow_cold ran inside the sign-off run, whose
run folder took 200 s of wall time on a fully loaded machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot
     - fast_passives_high
     - slow_passives_low
   * - bias
     - 12
     - 10
     - 26 (one run of both)
     - 26 (one run of both)
   * - vco
     - 200 s of wall time (sign-off run)
     - 157
     - 447 (one run of both, about 285)
     - 447 (one run of both, about 160)
   * - pump (no samples)
     - 272
     - 240
     - 666 (one run of both)
     - 666 (one run of both)
   * - lockwin
     - 571
     - 538
     - 750
     - 779
   * - cp_amp deck (b2a0589)
     - 76
     - 75
     - 74
     - 67
   * - cp_match deck (89e3feb)
     - 64
     - 32
     - 50
     - 52
   * - vmon deck
     - 576
     - 638
     - 629
     - 505
   * - divider deck
     - 316
     - 323
     - 379
     - 340

No row was added to sign-off. Every case found is a miss that can't be
mended now, the passives crossings can't be rows, and the detector's case
would have added a whole lockwin run (7 to 10 minutes of CPU at its 5 ps
step then) to every CI. The reset pulse at slow-cold is now a row of the pfd
bench (pfd_reset_cold).
