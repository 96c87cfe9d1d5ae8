Bench time steps
================

The pump and lock window benches force a maximum time step on their
transients, and the step sets most of their CPU time. The pump bench runs
with TMAX = 20 ps and ``option reltol=1e-4 trtol=1``. The lock window bench
runs with TMAX = 100 ps and ``.options chgtol=1e-15 trtol=1``. Both settings
were checked by convergence studies on the schematic. The pump bench keeps
its step because no larger step gives the same figures. The lock window
bench gives its 5 ps figures at 100 ps once the charge tolerance is tight.

A mismatch sample of the pump bench (``$SIGNOFF_SEED`` not empty) runs the
operating point search and the charge run only, and its charge run takes a
100 ps step. Sign-off judges a sample on row static_error_mismatch alone,
since every other row that reads a pump figure has no samples, so the ripple
run, the oscillator gain and the two slopes are left out of a sample. The
zero offset is the one figure that every step up to 200 ps keeps within 1 ps
in the study below, and the eight samples confirm it (section "Mismatch
samples").

A sample's charge run holds four offsets, -150, -50, 50 and 150 ps, where a
plain run holds six from -200 to 200 ps. The zero is read between the two
offsets that bracket it, which are the same -50 and 50 ps groups in both
while it lies within 50 ps, and the four reach the row's 150 ps on either
side; a zero beyond them leaves no crossing and the sample fails. ``signoff
sim signoff/pll.toml pump --corner tt`` on the working tree of 42058a2 gave
samples from 1.49 to 36.81 ps with six offsets and from 1.77 to 36.50 ps
with four, in 1071 and 754 s of CPU for the whole command: the groups before
the bracketing pair differ, which moved each zero by at most 0.3 ps.

Study
-----

Each run drove the bench's own ``run()`` on the schematic cell
(``analog/pll_cp.spice`` or ``analog/pll_lockwin.spice``) with the model
header that the bench package writes for the corner, at commit b4caa68, with
only the maximum step changed. The script that did this stayed outside the
project. PWL source corners remain breakpoints at every step. The finest step
of each bench is the reference. A larger step is acceptable when every figure
stays within these bounds of the reference:

========================  =============
Figure                    Bound
========================  =============
pump slopes               0.2 points
pump zero offset          1 ps
reference spur            1 dB
lock window, each sign    5 ps
reset pulses              3 ps
misjudged comparisons     unchanged
========================  =============

CPU seconds are for one bench run, ngspice and Python together, with seven
other simulations sharing the eight cores, so they read high against a
quiet machine.

Pump bench, schematic, mismatch off:

======  =======  ===========  ========  ==========  =======  ========
Corner  TMAX/ps  Zero/ps      Up/%      Down/%      Spur     CPU/s
======  =======  ===========  ========  ==========  =======  ========
tt      10       4.35         100.03    102.91      -72.7    467
tt      20       4.24         100.05    102.91      -72.9    211
tt      50       4.40         100.31    102.82      -72.8    124
tt      100      4.26         99.91     102.93      -72.9    97
tt      200      4.33         99.94     102.81      -72.8    86
slow    10       7.29         102.17    104.95      -88.6    469
slow    20       7.37         101.96    105.11      -88.9    209
slow    50       7.59         102.68    104.98      -94.4    116
slow    100      7.49         102.49    104.93      -88.5    94
slow    200      7.57         102.08    104.73      -92.2    86
======  =======  ===========  ========  ==========  =======  ========

The spur is in dBc. At tt every step up to 200 ps stays within the bounds
except 50 ps (up slope 0.28 points off). At slow no step above 20 ps does,
and the slopes do not move steadily with the step. They scatter by up to
half a point, and the spur at 50 and 200 ps moves by 3.6 to 5.7 dB. The present
20 ps step itself is 0.21 points off the 10 ps up slope at slow. Note that
this scatter is as large as the margin of pump_slope_down at slow, so that
row can change its verdict with the step alone. The fast corner was not
run, because slow already rules out every larger step.

The lock window bench's setting (section "Lock window step control") was
tried on the pump too, at TMAX = 100 ps with ``chgtol=1e-15`` added, on
91ab532 (the step and the option set for the study only) with ``signoff sim
signoff/pll.toml pump --corner CORNER --samples 0``
and a 10 ps run at slow as the reference. At slow the zero offset moved by 0.13 ps and
the slopes by at most 0.14 points, but the spur moved by 1.4 dB, and at fast
the down slope moved by 0.30 points (98.52 against 98.21 % at 20 ps) and the
spur by 2.1 dB. A corner took 170 to 190 s of CPU against about 226 s at
20 ps, because the operating point and the ripple run do not shrink, so the
pump keeps its 20 ps step.

Lock window bench, schematic:

======  =======  =========  ========  =========  ==========  ==========  =====
Corner  Step/ps  Early/ps   Late/ps   Misjudged  Reset/ps    Wide/ps     CPU/s
======  =======  =========  ========  =========  ==========  ==========  =====
tt      2.5      567.3      609.7     0          210.2       218.2       918
tt      5        567.3      609.7     0          210.1       218.1       409
tt      50       576.8      637.4     0          215.0       224.1       80
fast    2.5      419.9      456.1     0          173.5       179.9       911
fast    5        419.9      456.1     0          173.4       179.9       386
fast    50       434.1      463.5     0          176.0       180.8       90
======  =======  =========  ========  =========  ==========  ==========  =====

At 10 and 20 ps the first run (the fixed comparisons) stopped at both
corners with a time step too small on the pump code sources (``vicp2``,
``vicp3``), at 112 ns and 82 ns. At 50 ps the windows move by 7 to 28 ps.
The 5 ps step agrees with 2.5 ps to within 0.1 ps, so it is kept. The slow
corner was not run.

Lock window step control
------------------------

The lock window bench runs at TMAX = 100 ps with ``.options chgtol=1e-15
trtol=1``. The default charge tolerance of 10 fC is larger than the charge on
most kit cell nodes, so at the default the truncation error estimate does not
shorten the step at an edge, and only a forced 5 ps step held the edges in place. With
the tighter tolerance the step control shortens the step at every edge by
itself, and the largest step bounds only the quiet time between comparisons.
This replaces the 5 ps step that the study above kept. A caller that gives
the deck its own largest step, as the loop bench's fits do with 50 ps, keeps
the default tolerances.

The references are sign-off runs of the 5 ps bench at commit 9d3c39d
(``signoff sim signoff/pll.toml lockwin --corner CORNER -j 1``). Each study
run drove the bench's own ``run()`` at the same commit from a script outside
the project, with the largest step and the tolerance line put into the deck.
It read the model header, cell netlist and ngspice start-up file of the
reference run at its corner. The bounds are those of the study above, with
the up/dn skew held to 3 ps and every case label (late_p0p3 and the others)
to its reference verdict. Every run gave misjudged = 0 and the reference's
ten case labels. All runs are on the schematic. CPU seconds are for the whole
bench, from ``time`` of the sign-off command for the references and from the
script's own and its ngspice runs' usage for the study runs, with the
simulations of other work sharing the machine.

======  =======  ==========  ========  =======  ========  =======  =======  =====
Corner  TMAX/ps  Tolerance   Early/ps  Late/ps  Reset/ps  Wide/ps  Skew/ps  CPU/s
======  =======  ==========  ========  =======  ========  =======  =======  =====
tt      5        default     567.26    609.74   210.14    218.13   3.78     669
tt      50       tight       567.20    609.74   210.35    218.40   3.81     246
tt      100      tight       567.22    609.60   210.35    218.40   3.81     153
tt      200      tight       567.30    609.87   210.35    218.40   3.81     165
tt      100      default     570.84    616.42   207.74    220.71   8.97     86
slow    5        default     810.17    865.33   267.47    279.59   5.03     641
slow    50       tight       810.32    865.16   267.74    279.84   4.99     220
slow    100      tight       810.19    865.43   267.74    279.84   4.99     150
fast    2.5      default     415.77    451.73   170.93    177.10   3.07     1027
fast    5        default     415.79    451.71   170.92    177.10   3.12     646
fast    50       tight       415.87    451.64   170.99    177.16   3.07     260
fast    100      tight       415.86    451.68   170.99    177.16   3.07     144
fast    200      tight       415.88    451.68   170.99    177.16   3.07     160
======  =======  ==========  ========  =======  ========  =======  =======  =====

The 2.5 ps run at fast, with the default tolerance, agrees with the 5 ps
reference to within 0.05 ps, so the reference holds on the present netlist.
With the tight tolerance every step from 50 to 200 ps stays within 0.3 ps of
the reference on each side of the window and on both reset pulses, and
within 0.06 ps on the skew. At 200 ps the run takes no less CPU than at
100 ps, because the truncation error then sets the step nearly everywhere.
The run at 100 ps with the default tolerance moves the late side by 6.7 ps
and the skew by 5.2 ps, so the tolerance and not the step does the work.
The 100 ps step is kept.

The sign-off runs of the bench at 3249d9e, which holds the new setting, gave
the study's 100 ps figures to the last printed digit:

==============================================================  ==================================  =====
Command                                                         Figures                             CPU/s
==============================================================  ==================================  =====
``signoff sim signoff/pll.toml lockwin --corner tt -j 1``       early 0.567 ns, late 0.610 ns       140
``signoff sim signoff/pll.toml lockwin --corner slow -j 1``     early 0.810 ns, late 0.865 ns       132
``signoff sim signoff/pll.toml lockwin --corner fast -j 1``     early 0.416 ns, late 0.452 ns       137
==============================================================  ==================================  =====

Each gave misjudged = 0.

The first two study runs, at 50 ps with the tight tolerance, were made
without the sign-off start-up file, which sets ``ngbehavior=hsa``. They gave
the same figures at tt, but at fast an early side of 420.03 ps, a late side
of 455.91 ps and a reset pulse of 173.51 ps, about 4 ps above the runs with
the file. The study above gave 419.9, 456.1 and 173.4 ps at fast with its
5 ps step, which match these, so the 4 ps it saw against sign-off most
likely comes from the start-up file and not from the header.

The detector reset bench uses the same deck without a step of its own, so it
runs at the new setting too. Its reset pulses and skew stay within 0.3 ps
of the 5 ps bench at every corner and at the slow-cold crossing, and its net
pulses within 0.6 ps:

==========================  =======  ==========  ========  =======  =======  =======  ========
Run                         TMAX/ps  Tolerance   Reset/ps  Wide/ps  Skew/ps  Lag/ps   Lead/ps
==========================  =======  ==========  ========  =======  =======  =======  ========
tt                          5        default     208.65    221.92   3.77     39.57    64.66
tt                          100      tight       208.69    221.79   3.67     39.24    64.93
slow                        5        default     266.00    283.51   5.03     36.47    69.83
slow                        100      tight       266.30    283.65   4.97     36.08    70.10
slow, -40 C                 5        default     307.06    325.64   6.20     33.45    69.53
slow, -40 C                 100      tight       307.01    325.67   6.30     33.36    70.12
fast                        5        default     169.38    180.79   3.04     41.03    62.37
fast                        100      tight       169.38    180.72   2.96     41.09    62.54
==========================  =======  ==========  ========  =======  =======  =======  ========

Lag and lead are the net pulses at the 50 ps offsets. The 5 ps runs are
``signoff sim signoff/pll.toml pfd --corner CORNER -j 1`` at 9d3c39d, and the
100 ps runs the same command at 3249d9e. Each command also runs its corner
at -40 C for the cold rows. It took 180, 155 and 146 s of CPU at tt, slow and
fast at 5 ps, and 27, 22 and 27 s at 100 ps.

Sign-off runs
-------------

These runs are on the schematic, the tt and lock window runs at commit
b4caa68 and the slow and fast runs at d79c110, which differ in comments
only. CPU is from the shell's ``time`` of the whole command. The tt run holds
the plain run and the eight mismatch samples.

=================================================================  ==============================================  =======
Command                                                            Figures                                         CPU/s
=================================================================  ==============================================  =======
``signoff sim signoff/pll.toml pump --corner tt -j 3``             up 99.96 %, down 102.91 %, spur -72.9 dBc,      1633
                                                                   worst sample 44.8 ps
``signoff sim signoff/pll.toml pump --corner slow --samples 0``     up 102.16 %, down 104.80 %, spur -87.8 dBc      184
``signoff sim signoff/pll.toml pump --corner fast --samples 0``     up 99.29 %, down 98.21 %, spur -91.2 dBc        198
``signoff sim signoff/pll.toml lockwin --corner fast -j 1``        early 0.416 ns, late 0.452 ns, misjudged 0      449
=================================================================  ==============================================  =======

The samples took about 178 s each and the plain run about 205 s (from the
run folders' times, one thread each), so leaving out the ripple run saves
close to 30 s a sample. The study's own header gives a lock window 4 ps wider
at fast than sign-off's header does, so figures are compared only within
one table.


Mismatch samples
----------------

The eight samples of row static_error_mismatch were run with the charge run
at 20 ps in the CI run of f7a6052 and at 100 ps with
``signoff sim signoff/pll.toml pump --corner tt --samples 8 -j 2`` on the
working tree that followed it, schematic. CPU seconds are run-folder times
with the machine shared by three other workers.

======  ===============  ================  ===========  ==========  ==========
Sample  Zero/ps, 20 ps   Zero/ps, 100 ps   Change/ps    CPU/s 20    CPU/s 100
======  ===============  ================  ===========  ==========  ==========
1       -29.12           -29.07            0.05         210         107
2       -24.71           -25.13            0.42         214         105
3       -16.07           -16.21            0.14         194         106
4       17.06            17.12             0.06         203         113
5       7.43             7.25              0.18         219         140
6       6.96             6.89              0.07         222         142
7       44.82            44.84             0.01         220         138
8       -10.74           -10.68            0.06         222         135
======  ===============  ================  ===========  ==========  ==========

The worst sample stays 44.8 ps against the 150 ps limit, and no sample moves
by more than 0.42 ps. The tt corner itself keeps the 20 ps step and gave the
same zero offset (4.24 ps) and slopes (99.96 and 102.91 %) as before.

Pump operating point
--------------------

The pump bench runs at the band that pll_ctrl's search picks for 1.2 GHz and
at the pump code that its gain calibration sets on that band, both from the
Python copy of the logic (benches/pllbench/calibration.py) on the oscillator
bench's deck. The search races five bands at vcal, as many runs as the
earlier search for the band nearest 1.2 GHz took, and one more run takes the
chosen band at vedge_lo and vedge_hi. The race and the slip counts take the
wake latency (1.3 ns) and reset pulse (200 ps) that pll_ctrl_search assumes.
That extra run took 3.3 s of CPU at tt, or about 30 s for the plain run and
the eight samples of the tt command. A sample runs its own search, so its
band and code follow its mismatch.

``signoff sim signoff/pll.toml pump --corner tt -j 2`` on b48522c
(schematic pump group, extracted ring) took 819 s of CPU for the whole
command on a machine shared with other workers. Against the CI run of
28ee2e5, which took the code of the tt table, the plain run and seven
samples kept their band and code and gave the same figures. Sample 1 ran
band 4 at code 6 instead of 7:

==========  ====  ===========  =================  ================  ======================
Run         Band  Code, table  Code, calibration  Static error, ps  Static error, ps, table
==========  ====  ===========  =================  ================  ======================
tt          5     7            7                  2.67              2.67
sample 1    4     7            6                  31.29             30.07
==========  ====  ===========  =================  ================  ======================

The worst sample is still sample 7 at 36.50 ps against the 150 ps limit, and
the slopes (99.48 and 99.89 %) and the spur (-75.45 dBc) at tt are unchanged.

Oscillator sweep
----------------

The vco bench simulates bands 0, 8, 16, 24 and 31 at every point of the
control window grid (0.45 to 1.25 V in nine points) and at vcal, and every
other band at 0.45 V, 1.25 V and vcal only. That is 131 transients in place of
320. Each point keeps the period guess, and so the time step, that it has in a
sweep of the whole grid. Bands 0 and 31 run with a 1 ns guess, and every other
band takes a period interpolated in the band code between theirs at the same
voltage. A point's frequency is therefore the same number in either sweep.

The judged figures read each band's lowest and highest frequency over the
window and its frequency at vcal. The first two are the window ends when the
band rises, so the bench fails when a band does not rise from 0.45 V through
vcal to 1.25 V, or when any simulated point lies more than 0.3 % below a point
at a lower control voltage. The five bands on the whole grid stand in for the
shape of the others between the ends, which is not simulated. The 0.3 % allows
for the foot of the curves from 0.45 to 0.55 V, which is nearly flat. There
band 0 falls 0.15 % at fast on the schematic, while the other bands rise by
0.02 to 0.08 %.

``VCO_FULL_GRID=1`` in the environment makes the bench sweep every band over
the whole grid, and ``make plots`` sets it for doc/vco_tuning_tt.png. The
first line of vco_curves.csv says which points were simulated, and the file
holds only those.

Time step scatter
~~~~~~~~~~~~~~~~~

The frequency of a point moves with its time step, which is a fiftieth of its
period guess. It was measured at fast on the schematic by running the bench's
``vco.simulate`` with the sign-off run's header, netlist and ngspice settings,
and with the guess set to a multiple of the period found at a 1 ns guess. The
script stayed outside the project. Changes are in percent of the frequency at
a guess of one period.

==================  =======  =======  =======  =======  =======  =======
Point               0.9      0.95     1.05     1.1      1.25     1.86
==================  =======  =======  =======  =======  =======  =======
band 0, 0.45 V      +0.154   +0.077   -0.064   -0.132   -0.271   -0.674
band 0, 0.55 V      +0.148   +0.073   -0.062   -0.133   -0.273   -0.729
band 0, 1.25 V      +0.060   +0.012   -0.047   -0.091   -0.199   -0.575
band 16, vcal       +0.034   +0.019   -0.012   -0.043   -0.108   -0.211
band 31, 0.45 V     +0.046   +0.041   +0.007   -0.009   -0.076   -0.338
==================  =======  =======  =======  =======  =======  =======

The frequency falls by 0.2 to 0.7 % when the step grows by 86 %, and it also
scatters. Band 0 at 0.55 V reads 1.85574 GHz at the sweep's 1 ns guess and
1.85817 GHz at a guess 0.6 % shorter, a difference of 0.13 %. The rise check's
0.3 % is twice that.

Runs
~~~~

Every run is ``signoff sim signoff/pll.toml vco --corner CORNER --at temp=T
-j 1`` on the schematic, with the corner's own temperature so that each
command is one run. The whole-grid sweep ran on 9d3c39d and the reduced sweep
on 7aae40d. The 131 frequencies of the reduced sweep equal those of the same
points in the whole-grid sweep at every corner, so every figure the bench
prints is unchanged to all six digits it prints, and every row keeps its
verdict. With ``VCO_FULL_GRID=1`` the bench on 7aae40d gave the same 320
frequencies as 9d3c39d at tt, in 388 s of CPU. CPU is the shell's ``time`` of
the whole command. Other simulations shared the machine during both sets of
runs, so the seconds read high against a quiet machine.

==============  ================  ==============  ===========
Corner          Whole grid CPU/s  Reduced CPU/s   Saved
==============  ================  ==============  ===========
tt              450               205             55 %
slow            454               191             58 %
fast            656               284             57 %
slow at -40 C   515               195             62 %
all four        2075              875             58 %
==============  ================  ==============  ===========

The figures of both sweeps:

====================  ========  ========  ========  ==============
Figure                tt        slow      fast      slow at -40 C
====================  ========  ========  ========  ==============
f_low_ghz             0.442911  0.372775  0.535619  0.32269
f_high_ghz            2.04032   1.70978   2.53533   1.61916
overlap_min_pct       30.7891   22.6914   39.7093   26.2306
span_min_pct          30.8258   24.7412   36.621    35.3704
bank_ratio            3.3373    3.50616   3.28887   3.57821
step_max_pct          6.49429   6.94321   6.34234   7.7673
f_vcal_fastest_ghz    1.81933   1.55417   2.22194   1.41302
f_vcal_slowest_ghz    0.545149  0.443268  0.675595  0.394894
centre_error_pct      1.64299   -15.2878  25.0472   -23.7608
k_vcal_mhz_per_v      694.657   551.503   937.509   798.103
core_power_mw         6.02875   5.12891   7.20555   4.67002
startup_ps            488.899   590.706   415.608   632.941
clk_edge_ps           69.6386   83.3392   60.1208   82.6238
====================  ========  ========  ========  ==============
