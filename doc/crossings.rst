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
four crossings beside the three corners, and writes ring_top.spice with the
ring's measured top at the corner (Divider deck on ss transistors, below). ``make crossing-checks`` runs the
cp_match, cp_amp, divider and vmon decks at all four crossings, one after the
other (about 2 hours of CPU), and fails at the end if any deck failed.

The slow-cold crossing already has rows of its own in sign-off
(nbias_settle_cold, range_high_cold, bank_ratio_cold and
band_top_at_vcal_cold), and its bias and vco runs below give the other
figures of the same benches.

Runs
----

Every figure below comes from the schematic netlists with the estimated wire
loads. The oscillator group's figures come from the analog blocks and
benches of commit ec14384, the final netlists of the split-tail group. Every
other figure comes from commit 164a604, whose oscillator group had a single
tail. Commit 1518af7, which added the crossing targets, changes neither. The
bias rows come from pll_bias of 4c8c5f8, with its lvt threshold core. Each
bench ran once at each crossing with the commands above, with ``-j 1``, an
``--out`` folder and, for the pump, ``--samples 0``. At slow_cold the vco
figures come instead from the slow corner's -40 C rows in the sign-off run
of ec14384, and the bias figures from the slow corner's -40 C run of
``signoff sim signoff/pll.toml bias --corner tt,slow,fast`` on 4c8c5f8. The
check decks ran through ``benches/run_deck.sh benches/DECK.sp CROSSING``
(the same as ``make divider-check CORNER=CROSSING`` and the other check
targets), and the cp_amp and cp_match decks also at tt, slow and fast for
comparison.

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
     - 1.10
     - 1.28
     - 2.57
     - 2.02
   * - nbias current over temperature (uA)
     -
     - 9.55 to 9.73
     - 10.69 to 10.91
     - 8.09 to 8.47
     - 12.78 to 13.13
   * - bias_startup (ns)
     - at most 4000
     - 2677
     - 1447
     - 1297
     - 1722
   * - nbias_settle (%)
     - at most 1
     - 0.51
     - 0.012
     - 0.039
     - 0.0062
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
is met at every crossing on the schematic. The extracted ring misses
bank_ratio at slow_passives_low (Cases left open).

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
periods, and every edge counted at the ring's highest frequency. The table
below comes from the deck of 164a604, which ran its two runaway chains at
2.5 and 3.5 GHz at every corner. The deck now runs them at the ring's top at
the corner and at 1.6 times that (Divider deck on ss transistors, below).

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

Several cases were mended: the bias at both passives crossings, the
detector's reset at slow_cold, the divider deck at the slow corners, the
amplifier's offset at fast_hot (Design failures, Amplifier and monitor) and
the pump's mismatch at the corners (Design failures, Pump). Every other
case below stands in signoff/pending with its figure.

pll_bias at both passives crossings, mended. On 58fd0db the nbias current
over -40 to 125 C deviated 5.22 % from its mean at fast_passives_high
(falling with temperature) and 6.49 % at slow_passives_low (low at -40 C),
against 5 %. The second came from the threshold core running out of
headroom at ss, 1.71 V and -40 C (design failures, "Bias not flat at the
passives crossings"), and the first from equal shares of a core rising 15 %
and one falling 36 %. With lvt pmos in the threshold core and shares of 72
and 28 % (4c8c5f8) the figures are 2.57 and 2.02 %. The pump and lockwin
benches (164a604) at both crossings were run with the earlier pll_bias and
were not run again.

The drawn ring at slow_passives_low. The vco bench on the extracted ring
and banks with the new bias (make crossing-passives BENCH=vco on 4c8c5f8,
507 s of CPU for both crossings) meets every row at fast_passives_high,
with band 0 at 1.665 GHz at vcal and a bank ratio of 3.81. At
slow_passives_low the bank ratio at vcal is 2.64 against 2.9, and 2.641
with the earlier bias (58fd0db, 184 s of CPU), so the miss comes from the
drawn wiring at the low capacitor corner, not from the bias. The figures
of the table above are those of the schematic with estimated wire loads.

The same run on 359c3eb (make crossing-passives BENCH=vco
CROSSING=slow_passives_low, extracted ring and banks, about 175 s of wall
time) gives the figures below, beside the slow corner's bench at -40 C
(signoff sim signoff/pll.toml vco --corner slow --at temp=-40 --samples 0,
203 s of CPU). Band 0 and band 31 at vcal still bracket 0.8 to 1.2 GHz at
slow_passives_low, so every ratio keeps a band near vcal there. Three bank
changes tried on copies are given in the design failures (Bank ratio of
the drawn ring at slow_passives_low).

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - slow_passives_low
     - slow_cold
   * - range_low (GHz)
     - at most 0.8
     - 0.445
     - 0.310
   * - range_high (GHz)
     - at least 1.2
     - 1.579
     - 1.420
   * - band_overlap (%)
     - at least 10
     - 28.1
     - 32.0
   * - band_span (%)
     - at least 22
     - 33.1
     - 40.6
   * - bank_ratio
     - at least 2.9
     - 2.636 (miss)
     - 3.225
   * - band_top_at_vcal (GHz)
     - at least 1.2
     - 1.447
     - 1.256
   * - band_bottom_at_vcal (GHz)
     - at most 0.8
     - 0.549
     - 0.389
   * - clock_edge (ps)
     - at most 100
     - 83.3
     - 82.5

pll_pfd at slow_cold. On 164a604 the reset pulses were 309 and 323 ps,
against 150 to 300 ps, while the fast corner gave 171 and 177 ps. At low
supply the ss gates are slower at -40 C than at 125 C. The pulse was set by
kit cells alone, so any speed-up scaled it at every corner, and the spread
of 171 to 323 ps (a ratio of 1.89) left a scale factor between 0.88 and 0.93
that fits both ends. Three one-cell changes of the reset path were tried on
a cut of the lock window deck with two comparisons (run outside the
project, 390 s of CPU in all). A nor2_2 for xboth gave a narrower pulse of
144 ps at fast and a wider one of 273 ps at slow_cold, inv_2 taps gave 160
and 308 ps, and a nor2_4 for xrst lengthened both (227 and 428 ps). The case
became the pair of rows pfd_reset_cold and pfd_reset_wide_cold on the
detector's short bench (pfd), at slow with temp = -40, which gave 306.9 and
325.5 ps there. Commit 16de9af builds the reset's NOR and a delay pair from
standard-vt devices and loads fb as the lock window loads ref (detector
document, Reset function). ``signoff sim signoff/pll.toml pfd --corner
tt,slow,fast -j 2`` on it gives 278.4 and 280.3 ps at slow_cold and 162.2 and
163.5 ps at fast, so both rows are met, and ``signoff sim signoff/pll.toml
pfd --corner fast --at temp=125 --at vdd=1.71`` gives 191.9 and 193.3 ps at
fast_hot. The pfd bench was not run at the passives crossings.

pll_cp_amp at fast_hot. The amplifier held idle 16.4 mV above vctrl at
0.45 V and its preset ended 7.2 mV off the low tap, because its output
pmos worked in weak inversion at ff and 125 C and pushed o1 above the range
of the output-side cascode. The output pmos now runs in moderate inversion,
and the deck gives 0.76 mV and 0.61 mV there on b2a0589.

Divider deck on ss transistors. The deck of 164a604 ran a runaway chain at
3.5 GHz at every corner, a case set for the fast corner. On ss transistors
it gave no fb edge at slow_cold and slow_passives_low, and at the slow
corner itself (``make divider-check CORNER=slow``, 302 s of CPU), so the
deck failed there. The divider has to count every edge up to the fastest
the ring can run at the corner, so the runaway chains now follow the ring.
``make ring-top CORNER=NAME`` (benches/pllbench/ring_top.py) runs the vco
bench's simulation of band 0 with vctrl at vdd on the extracted ring with
200 fF on clk_out. On b852849 it gave the figures below, which
benches/run_deck.sh hands to every check deck as the parameter ring_top. The
divider deck runs one chain at ring_top and one at 1.6 times ring_top. The
margin covers the schematic ring, which ran about 1.2 times faster than the
extracted one at slow_cold over the control window (1.672 against 1.396 GHz,
vco bench on ec14384 and ec69b1e), and it keeps the fast
corner's runaway case at 3.58 GHz. Each chain must count 64 input edges in
four fb periods to within 1 %, and the deck prints an error otherwise, as it
now also does when the first fb edge or the fb period of N = 16, 20 or 24 is
not exactly N input periods.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - ring_top (GHz)
     - runaway chain (GHz)
   * - tt
     - 1.780
     - 2.847
   * - slow
     - 1.447
     - 2.316
   * - fast
     - 2.240
     - 3.585
   * - slow_cold
     - 1.414
     - 2.263
   * - fast_hot
     - 1.927
     - 3.083
   * - fast_passives_high
     - 1.965
     - 3.144
   * - slow_passives_low
     - 1.591
     - 2.545

On commit b86e238 ``make divider-check CORNER=CORNER`` passes at slow,
fast, slow_cold and slow_passives_low. Both chains count every edge (toggle
figures between 0.9999 and 1.0001), and N = 16, 20 and 24 give their first
fb edge after exactly N input edges and an fb period of N input periods.
The runs took 291 s of CPU at slow, 368 s at fast, 300 s at slow_cold and
298 s at slow_passives_low. The deck was not run at tt, fast_hot or
fast_passives_high after the change.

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
   * - bias (4c8c5f8)
     - 74 (run of tt, slow and fast)
     - 14
     - 30 (one run of both)
     - 30 (one run of both)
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
