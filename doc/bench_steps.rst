Bench time steps
================

The pump and lock window benches force a maximum time step on their
transients, and the step sets most of their CPU time. The pump bench runs
with TMAX = 20 ps and ``option reltol=1e-4 trtol=1``. The lock window bench
runs with a 5 ps step. Both steps were checked by a convergence study on the
schematic, and both are kept, because no larger step gives the same figures.

A mismatch sample of the pump bench (``$SIGNOFF_SEED`` not empty) runs the
operating point search and the charge run only, and its charge run takes a
100 ps step. Sign-off judges a sample on row static_error_mismatch alone,
since every other row that reads a pump figure has no samples, so the ripple
run, the oscillator gain and the two slopes are left out of a sample. The
zero offset is the one figure that every step up to 200 ps keeps within 1 ps
in the study below, and the eight samples confirm it (section "Mismatch
samples").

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
