Records
=======

These are the runs behind the design choices of the blocks and benches. Each
record names its command and commit, and says whether the blocks were
simulated from the schematic, from the extraction of the drawn ring and
banks, or in the loop model. A record holds the figures of its own commit,
which may differ from the present design. The sign-off figures are given in
the datasheet's electrical characteristics, and the records cite them by
row.

Loop runs
---------

Loop bench
~~~~~~~~~~

The loop bench of sign-off closes the loop at N = 24 and 1.2 GHz. It first
measures the model's block fits at the corner, and pll_ctrl's RTL makes a
cold start around the model on them. The band and pump code that this start
runs N = 24 at are the ones the bench steps. The settling run then takes 100
reference cycles from a 2 ns step, once with fb leading and once lagging, on
rate stand-ins of the oscillator and both dividers (benches/behavioural/settling/)
with every other block on transistors. Settling, static error and model
agreement are judged on the worse sign. A run of ten cycles of the whole
core on transistors, started in lock, then gives the power, the ring count
and the sign of the correction.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Output
   * - pll_osc
     - clk_out at 1 V a GHz, the fitted f(vctrl) of the band while run is
       high, 0 V while it is low
   * - pll_div2
     - div_q at half of clk_out
   * - pll_counter
     - fb phase integrated from div_q over 8, 10 or 12 (sel0, sel1), held
       at a fitted start while run is low, with a rising fb edge at each
       whole cycle through a clkbuf_2 of the kit

The stand-ins carry frequency rather than a waveform, so the run takes no
time steps at 1.2 GHz. They are fitted in the same bench run, in this
order:

1. The oscillator bench finds the band's lock voltage on the transistor
   pll_osc, and three points of the band, at that voltage and 40 mV either
   side, give a quadratic f(vctrl).
2. The whole core on transistors, with the pump off and the filter held at
   a trial voltage, gives clk_out's frequency and the wake latency (from the
   reference edge after the wake edge to the first fb edge). Newton and
   secant steps find the core's lock voltage to 2 mV. A first step under
   15 mV on the oscillator bench's slope is taken without a second probe.
3. The quadratic is scaled to the core's frequency at the last voltage run,
   because the oscillator bench has its own bias generator, supply and
   loads. The scaled fit must reach 1.2 GHz within 13 mV of the core's lock
   voltage.
4. A short run of the settling deck measures the stand-ins' own latency, and
   their start phase is moved so that it equals the core's.

Each step run fails unless its first phase error lies within 50 ps of the
step. The settling deck sets chgtol = 1e-15 and trtol = 1 with steps of
100 ps at most. At the default charge tolerance the edges fall on the time
steps.

Lock is counted as the logic reads it. late, up and dn each go through a kit
flop clocked on the falling edge of ref_clk, and the three are read 15 ns
after each rising reference edge. A cycle with any of them high is out of
lock, and lock_cycles counts the cycles at the end of the run with all three
low. Settling and static error come from the edge times of ref_clk and fb at
the core's ports. The final value is the mean error of cycles 91 to 100, and
settle_cycles counts the cycles until the error stays within 100 ps of it.
The error of every cycle is written to loop_lead_errors.csv and
loop_lag_errors.csv in the settling folder of the run.

The transistor run starts with the filter at the core's lock voltage and the
reference aligned to the wake latency. Cycles 1 to 3 stay aligned, cycles 4
to 6 have the reference 300 ps late (fb leads), and cycles 7 to 10 have it
300 ps early (fb lags).

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - count_min, count_max
     - clk_out rising edges in each fb period over the ten cycles
   * - vctrl_lead_mv
     - vctrl 1 ns before the reference edge of cycle 7, less that before
       cycle 4
   * - vctrl_lag_mv
     - vctrl 15 ns after the reference edge of cycle 10, less that before
       cycle 7
   * - correction_sign_ok
     - 1 when the lead moves vctrl against the oscillator's gain and the
       lag with it
   * - power_mw
     - supply power of vdd from the reference edge of cycle 1 to that of
       cycle 10

Core lock voltage from one probe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of b0fdb64 (schematic) the first Newton steps were 4.2, 11.4
and 3.6 mV at tt, slow and fast. The second probe moved the lock voltage by
0.02, 0.02 and 0.09 mV and the wake latency by 1.0, 2.5 and 1.0 ps. Since
43df890 a first step under 15 mV takes no second probe, which saves about
three quarters of the core lock's CPU. ``signoff sim signoff/pll.toml loop
--corner CORNER -j 1`` on 43df890, schematic, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, b0fdb64
     - tt, 43df890
     - slow, b0fdb64
     - slow, 43df890
   * - lock_cycles
     - 96
     - 96
     - 94
     - 94
   * - settle_cycles
     - 26
     - 26
     - 30
     - 31
   * - static_error_ps
     - 27.10
     - 27.00
     - 52.87
     - 52.90
   * - model_error_pct
     - 3.78
     - 3.75
     - 10.01
     - 9.80

The slow settling count moved by one cycle with the 2.5 ps of wake latency,
because its cycle 31 lay near the 100 ps bound.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

``make loop CORNER=tt`` (or slow, fast) runs the whole pll_core on
transistors for 100 cycles from a 2 ns step with fb leading. It starts
from the band that pll_ctrl's search picks for 1.2 GHz and the code that its
gain calibration sets there, both from the Python copy of the logic on the
oscillator bench's runs of the raced bands at vcal and of the chosen band at
vedge_lo and vedge_hi, and from the core's lock voltage and latency fitted
as the loop bench fits them. It draws
build/loop/transistor_CORNER/lock_transient_CORNER.png. It exits non-zero when a simulation or a
measurement fails, the loop does not settle, or a figure misses a loop row
of the limits file at that corner, and the plot step refuses a run folder
whose result file is missing or does not say pass. A corner takes about 40
minutes of CPU, which is why the run stays outside sign-off.

The runs below took the preset band nearest 1.2 GHz at vcal and its code in
the tt table (model/icp_table.csv), as make loop did then.
``make loop CORNER=tt``, ``slow`` and ``fast`` were run on commit c0e2717,
with the ring and its three banks from their extraction (capacitance only)
and every other block on its schematic. Each run exited 0, so every loop row
of the limits file held on the whole transistor loop at its corner. The tt
run drew doc/lock_transient_tt.png.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - band, icp code
     - 5, 7
     - 1, 6
     - 10, 7
   * - lock_cycles
     - 96
     - 96
     - 96
   * - settle_cycles
     - 28
     - 32
     - 24
   * - static_error_ps
     - 22.8
     - 18.3
     - 19.1
   * - power_mw (cycles 91 to 100)
     - 9.22
     - 7.53
     - 11.14
   * - wake latency (ps)
     - 1703
     - 2266
     - 1306

The loop bench's settling run and the model bench's step beside it come
from the sign-off run of ec69b1e, which has the same analog blocks, bands
and pump codes. All three step +2 ns (fb leading) from the same band and
code at each corner.

.. list-table::
   :header-rows: 1

   * - settle_cycles
     - tt
     - slow
     - fast
   * - whole transistor loop (make loop, c0e2717)
     - 28
     - 32
     - 24
   * - loop bench settling run (ec69b1e)
     - 30
     - 34
     - 25
   * - model bench step, final value of cycles 91 to 100 (ec69b1e)
     - 30
     - 35
     - 26

The model settles 2 to 3 cycles later than the whole transistor loop, the
side on which the settling row errs safe. The loop bench's model_agreement
row compares the model with the settling run, whose stand-ins are fitted
from the same data, so the whole loop is the independent check.

Behavioural swaps
~~~~~~~~~~~~~~~~~

The closed loop was brought up on behavioural stand-ins in
benches/behavioural/ and moved to transistors one block group at a time. Each
stand-in has the ports of its block and is built from B sources, XSPICE
gates and ideal switches. The bias diodes, the V-I converter's tail diode
and its replica in the ring are kit devices, so the bias voltages that pass
between blocks mean the same on either side of a swap.
benches/pllbench/swaps.py builds one netlist from any mix of the two sets
and runs the loop bench's deck on it (``make loop-behavioural``, ``make
loop-swap BLOCKS="pll_filter pll_bias"``, ``make loop-swap BLOCKS=all``).
Runs with the behavioural oscillator take their pump code from a table of
that oscillator's gain (``benches/pllbench/icp_table.py --behavioural``). The
bring-up runs were made on netlists that have since changed, and their
figures are not kept.

Oscillator runs
---------------

Bias
~~~~

pll_bias sums two cores into the nbias diode, 72 % from the beta multiplier
and 28 % from the threshold-referenced core at tt. The beta multiplier,
degenerated by an n-diffusion resistor, gives a current that rises about 15 %
from -40 to 125 C. The threshold-referenced core (the gate-source voltage of a
wide device in weak inversion across a poly resistor) gives one that falls
about 36 %. Its pmos are lvt, so that the follower keeps its headroom at ss,
1.71 V and -40 C. pbias is a copy of nbias, and the bias stays on in standby.

The bias bench starts the bias from a 100 ns supply ramp at -40, -20, 0, 27,
50, 75, 100 and 125 C at the corner's process and supply, and takes the
settled nbias current of each start-up (row bias_flat). These starts run at
a 2 ns step, which is fine enough to show an oscillation of the threshold
core. It also starts the bias and the stopped oscillator group from a 100 ns
and a 100 us supply ramp (row bias_startup). bias_start is driven high
through a kit buffer for the
first 256 reference cycles (5.12 us) after the ramp, and reset ends after
384 cycles (7.68 us). The nbias filter's resistor is bypassed while
bias_start is high, so the filter capacitance follows the bias as it
starts. The settle error is that of the oscillator group's supply current at
the end of reset against its value 300 us later (rows nbias_settle and
nbias_settle_cold).

The lvt pmos and the new shares were compared on the bias bench
(``signoff sim signoff/pll.toml bias --corner tt,slow,fast``, schematic).
The worst deviation of the nbias current from its mean over temperature was
3.54, 3.26 and 3.82 % at tt, slow and fast with equal shares (58fd0db), and
1.27, 1.10 and 1.40 % with the new ones (4c8c5f8). The current at tt and
27 C stayed at 10.33 uA, so the oscillator's bias at tt is unchanged. At the
slow-cold crossing the tail current is within 0.51 % of its final value when
reset ends.

Tail current noise
~~~~~~~~~~~~~~~~~~

The ring's current comes through four gate lines. nfix and pfix drive the
fixed share of every header and footer (14 of 20 fingers), and ntail and
ptail the tuning share (6 of 20). Each line is held directly by a diode of
two fingers of the devices that it drives, so the fixed footers and headers
are 7 times their diode and the tuning ones 3 times. The fixed lines have no
filter. Their diodes are fed by xpfix_sink and, through the xnfix_mirror and
xnfix_source pair, by xnfix_sink. The only filter is on nbias, which reaches
these sinks and the pair's tails through a 1.6 Mohm xhigh_po resistor. Two
2.8 pF nfet caps and the gates of the sinks and tails give about 14 pF, a
corner near 7 kHz. That resistor is shorted while bias_start is high. Each
sink's drain sits behind 1 kohm and 1.8 pF, so the ring's ripple on the
fixed lines does not reach the sinks' gates.

=======================================  ===========
Devices                                  Gate (um2)
=======================================  ===========
xpfix_sink, xnfix_sink                   544 each
xnfix_mirror, xnfix_source               160 each
xtaila, xtailb                           154 each
xpdiode                                  11.4
xnfix_diode, xndiode, xpref              4.1 each
xpfix_diode                              2.9
=======================================  ===========

The check weights each line by its share of its side's current. The weight
is the diode's ratio (7 or 3) times its gm over the side's total current,
which is 7 times the fixed diode's current plus 3 times the tuning diode's.
Each side sets one edge of the stage, so its relative current counts half.
The pmos lines take a negative weight, because a rising header gate lowers
the current, so noise common to both sides partly cancels. The relative
noise of the ring's total current is the .noise output of the weighted sum
of the four line voltages, with run high and vctrl at vcal. The check fails
when a line diode is missing or carries no current. Its limits at 1 MHz are
-137 dB/Hz, which alone gives 12 ps in the jitter budget, and -149 dB/Hz for
the 3 ps goal. These are estimates from the device noise models and not a
phase noise figure.

``make osc-noise CORNER=tt``, ``CORNER=slow`` and ``CORNER=fast``
(benches/osc_noise.sp through benches/run_deck.sh) were run on the netlists
of c313eca, schematic, with ngspice's Sparse 1.3 solver, not KLU. The fixed
sinks then had 500 um2 of gate each, before they were widened for the drawn
ring.

=========================================  ========  ========  ========
Relative current noise (dB/Hz)             tt        slow      fast
=========================================  ========  ========  ========
All four lines, 100 kHz                    -133.5    -134.5    -132.8
All four lines, 1 MHz                      -142.9    -143.4    -142.7
nfix alone, 1 MHz                          -145.7    -146.1    -145.4
ntail alone, 1 MHz                         -153.5    -154.0    -153.3
pfix alone, 1 MHz                          -154.7    -154.4    -154.9
ptail alone, 1 MHz                         -151.4    -152.1    -150.9
nbias resistor shorted, 1 MHz              -130.0    -132.4    -128.7
=========================================  ========  ========  ========

Every corner met the 12 ps limit and missed the 3 ps goal by 5.6 to 6.3 dB.
nfix carries the largest share, because its diode and fixed footers are nmos
at 0.5 um. With the nbias resistor shorted, as during bias start, the total
rose by 11.0 to 14.0 dB.

Ring and bank sizes
~~~~~~~~~~~~~~~~~~~

Each header and footer of the ring is split into 20 fingers. The 14 fixed
fingers sit on pfix and nfix (headers 4.08/0.35 um, footers 4.08/0.5 um) and
the 6 tuning fingers on ptail and ntail (headers 8.16/0.7 um, footers
4.08/0.5 um). The inverters are at the minimum length (pull-up 90 um,
pull-down 35 um), and the bank's unit is 16.3 fF. On the schematic of
ec14384 the tuning share reached 38 % of the footer current at the top of
the window at tt, slow and fast, and 25 % at vcal at tt. Twice the minimum
length was tried on the schematic of b3fe30e at ss, 1.71 V and -40 C with
the wire load doubled, in a short run of four points, and band 0 reached
0.70 GHz at vcal against the 1.2 GHz it needs. The inverters therefore stay
at the minimum length, and the noise budget must be met at that length.

Off plates
~~~~~~~~~~

Each bank capacitor's bottom plate is switched to vss by an nfet while its
band bit is high. While the bit is low, a minimum pfet gated by the same bit
ties the plate to the ring node, which is the capacitor's top plate. The
capacitor then holds no charge in standby or in run, and the plate follows
the node inside the rails.

Before the tie the off plate had no DC path but its off switch, so the
operating point with the ring stopped left it at 0 V. On p0 and p2, which
the stopped ring holds high, the first falling edges drove the plate to
-0.48 V, where the switch's channel and drain junction conducted. The plate
then crept back through leakage, roughly logarithmically in time, and the
off capacitance seen by the ring fell with it. The table gives 20 ns windows
of a copy of the loop bench's former drift deck that also saves the plates,
at tt, band 8 and 0.9423 V, run through signoff's ngspice init file on the
netlists of cb5e8b4 (floating) and fafa327 (tied), schematic.

===============================  =======  =======  =======  =======
Window start after run           20 ns    250 ns   810 ns   1.95 us
===============================  =======  =======  =======  =======
Frequency, floating (MHz)        1199.17  1200.15  1200.63  1201.00
xbank0.d0 lowest, floating (V)   -0.483   -0.394   -0.357   -0.331
xbank0.d0 mean, floating (V)     0.299    0.378    0.416    0.442
xbank1.d0 lowest, floating (V)   0.018    0.018    0.018    0.018
Frequency, tied (MHz)            1191.69  1191.69  1191.70  1191.71
xbank0.d0 lowest, tied (V)       0.119    0.119    0.118    0.118
===============================  =======  =======  =======  =======

The bias lines and tail nodes moved by under 0.01 mV and the ring's inner
nodes by under 0.3 mV over the same time. The tie's junctions add to the
fixed load of each node, so the ring ran 0.6 % slower at the same point and
the band nearest 1.2 GHz at vcal moved one code faster at tt and slow (vco
bench on both commits, schematic).

Drift bench
~~~~~~~~~~~

The drift bench takes the band nearest 1.2 GHz at vcal and its lock voltage
from the oscillator bench's search. It then takes the oscillator group's operating point with run low,
which stands for a standby of any length, and runs 2.5 us after run. vctrl
sits on pll_filter, preset to the lock voltage with the pump absent, and the
rest is the vco bench's circuit (pll_bias, run through a kit buffer,
pll_div2 and 200 fF on clk_out). The frequency is taken over windows of four
periods of the clk_out rises, and f_final is the mean over the last 0.5 us.

==================  =======  ==================================================
Row                 Limit    Figure
==================  =======  ==================================================
drift_after_run     0.05 %   largest \|f/f_final - 1\| of a window that starts
                             0.2 us or more after run, plus the line bound
drift_phase         0.1 ns   \|integral of f/f_final - 1\| from the first rise
                             after run to 2 us, plus 2 us times the line bound
==================  =======  ==================================================

A decay too slow for the run is bounded on the RC-filtered lines of
pll_vtoi, whose resistors carry no current once settled. For each line the
bench reads its difference from the reference side of its resistor over the
last 0.5 us, less the same difference at the operating point, and
multiplies it by the gm/Id of the device that the line drives. The line
bound is the sum over the lines. The difference at the operating point is a
static offset, because junction leakage into a line flows through its
resistor in standby and in run alike. nbias_filtered is the one such line,
read against nbias with the gm/Id of xpfix_sink. A line, reference or
device missing from the netlist fails the bench. The residual is read over
the last 0.5 us because nbias still rings by tens of uV for microseconds
after the ring starts.

The bound takes a line as settling back, and a line fed a steady current
while the ring runs ramps instead. With the fixed sinks' drains on the
ring's gate lines (82be88c), nbias_filtered ramped by 0.7 uV/us at fast
after run, from the net charge that the ripple on the drains put on the
sinks' gates. Over the filter's 23 us that is 16 uV, or 0.014 % of
frequency. With each drain behind 1 kohm and 1.8 pF the same bench gave a
ramp under 0.01 uV/us at fast.

The step is 1/50 of a 1.2 GHz period, and 1/100 at fast. At 50 steps the
fast corner's frequency wandered by up to 0.006 % between 200 ns blocks, and
two runs of the same deck that saved different vectors gave 0.069 and
0.119 ns of simulated phase. At 100 steps the blocks agree within
0.0002 %, and at tt and slow they agree within 0.0001 % at 50 steps.

``signoff sim signoff/pll.toml drift --corner CORNER`` on f2daaab,
schematic, gave the figures below. The columns marked before are the same
bench on the netlists of cb5e8b4, with the off plates floating. A negative
phase is a ring that ran slower than its final frequency.

=============================================  ======  =======  ======  =======  =======
Figure                                         tt      tt       slow    slow     fast
                                               before  after    before  after    after
=============================================  ======  =======  ======  =======  =======
Preset band                                    8       7        5       4        12
Lock voltage (V)                               0.9423  0.8642   0.9191  0.7989   0.9523
drift_after_run (%)                            0.0895  0.0056   0.192   0.0013   0.0033
drift_phase (ns)                               0.749   0.067    1.666   0.090    0.067
Simulated phase over the first 200 ns (ns)     -0.130  0.068    -0.330  0.090    0.047
Line bound (%)                                 0.0000  0.0000   0.0000  0.0000   0.0009
nbias_filtered offset in standby (uV)          -1.16   -1.16    -24.0   -24.0    -1.00
=============================================  ======  =======  ======  =======  =======

With the plates tied almost all of drift_phase came from the first ten
periods after run, which ran up to 3 % fast while the tail nodes of the V-I
converter recovered from the start of the ring. The offset at slow is
14 pA of reverse leakage of the bypass switch's source junction through the
1.6 Mohm resistor.

Estimated wire load raised
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the ring was drawn, the vco bench was run on the schematic of
ec14384 with every ring wire load scaled by 1.5 and by 2 (33, 30 and 39 fF
and 44, 40 and 52 fF on p0, p1 and p2), at slow and at ss, 1.71 V and
-40 C. Every oscillator row was met in every run. Band 0 at vcal was the
row with least margin. At ss and -40 C it fell from 1.468 GHz at the
netlist's loads to 1.386 GHz at 1.5 and 1.312 GHz at 2. The drawn ring has
since replaced the estimate (the ring layout document, Wiring capacitance).

Oscillator sweep
~~~~~~~~~~~~~~~~

The vco bench simulates bands 0, 8, 16, 24 and 31 at every point of the
control window grid (0.45 to 1.25 V in nine points) and at vcal, and every
other band at 0.45 V, 1.25 V and vcal only. That is 131 transients in place
of 320. Each point keeps the period guess, and so the time step, that it has
in a sweep of the whole grid. Bands 0 and 31 run with a 1 ns guess, and
every other band takes a period interpolated in the band code between
theirs at the same voltage, so a point's frequency is the same number in
either sweep.

The judged figures read each band's lowest and highest frequency over the
window and its frequency at vcal. The first two are the window ends when the
band rises, so the bench fails when a band does not rise from 0.45 V through
vcal to 1.25 V, or when any simulated point lies more than 0.3 % below a
point at a lower control voltage. The 0.3 % allows for the nearly flat foot
of the curves from 0.45 to 0.55 V, where band 0 fell 0.15 % at fast on the
schematic. ``VCO_FULL_GRID=1`` makes the bench sweep every band over the
whole grid, which ``make plots`` sets for the tuning plot. The first line of
vco_curves.csv says which points were simulated.

The frequency of a point moves with its time step, a fiftieth of its period
guess. It was measured at fast on the schematic by running the bench's
``vco.simulate`` with the sign-off run's header, netlist and ngspice
settings, and with the guess set to a multiple of the period found at a 1 ns
guess. Changes are in percent of the frequency at a guess of one period.

==================  =======  =======  =======  =======  =======  =======
Guess (periods)     0.9      0.95     1.05     1.1      1.25     1.86
==================  =======  =======  =======  =======  =======  =======
band 0, 0.45 V      +0.154   +0.077   -0.064   -0.132   -0.271   -0.674
band 0, 0.55 V      +0.148   +0.073   -0.062   -0.133   -0.273   -0.729
band 0, 1.25 V      +0.060   +0.012   -0.047   -0.091   -0.199   -0.575
band 16, vcal       +0.034   +0.019   -0.012   -0.043   -0.108   -0.211
band 31, 0.45 V     +0.046   +0.041   +0.007   -0.009   -0.076   -0.338
==================  =======  =======  =======  =======  =======  =======

The frequency also scatters. Band 0 at 0.55 V read 1.85574 GHz at the
sweep's 1 ns guess and 1.85817 GHz at a guess 0.6 % shorter, a difference
of 0.13 %. The rise check's 0.3 % is twice that.

``signoff sim signoff/pll.toml vco --corner CORNER --at temp=T -j 1`` on the
schematic, the whole-grid sweep on 9d3c39d and the reduced sweep on 7aae40d,
gave the same 131 frequencies at tt, slow, fast and slow at -40 C, so every
printed figure was unchanged to all six digits and every row kept its
verdict. The reduced sweep took 58 % less CPU over the four runs. With
``VCO_FULL_GRID=1`` the bench on 7aae40d gave the same 320 frequencies as
9d3c39d at tt.

Time steps
----------

Pump
~~~~

The pump bench runs with TMAX = 20 ps and ``option reltol=1e-4 trtol=1``,
and the step sets most of its CPU. The study below drove the bench's own
``run()`` on the schematic cell with the corner's model header at commit
b4caa68, with only the largest step changed, from a script outside the
project. The finest step is the reference. A larger step is acceptable when
the slopes stay within 0.2 points, the zero offset within 1 ps and the spur
within 1 dB. CPU is for one bench run on a shared machine.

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
except 50 ps (up slope 0.28 points off). At slow no step above 20 ps does.
The slopes scatter by up to half a point rather than moving steadily with
the step, and the spur at 50 and 200 ps moves by 3.6 to 5.7 dB. The 20 ps
step itself is 0.21 points off the 10 ps up slope at slow. This scatter is
as large as the margin of pump_slope_down at slow, so that row can change
its verdict with the step alone. The fast corner was not run.

The lock window bench's setting was also tried on the pump, at TMAX =
100 ps with ``chgtol=1e-15`` added, on 91ab532 with ``signoff sim
signoff/pll.toml pump --corner CORNER --samples 0`` against a 10 ps run at
slow. The spur moved by 1.4 dB at slow, and at fast the down slope moved by
0.30 points and the spur by 2.1 dB. A corner saved only about a fifth of
its CPU, because the operating point and the ripple run do not shrink, so
the pump keeps its 20 ps step.

A mismatch sample (``$SIGNOFF_SEED`` not empty) is judged on row
static_error_mismatch alone, so it runs only the operating point search and
the charge run, with a 100 ps step and four offsets (-150, -50, 50 and
150 ps) where a plain run holds six from -200 to 200 ps. The zero is read
between the two offsets that bracket it, which are the same -50 and 50 ps
groups in both while it lies within 50 ps, and a zero beyond the four leaves
no crossing, so the sample fails. ``signoff sim signoff/pll.toml pump
--corner tt`` on the working tree of 42058a2, schematic, gave samples from
1.49 to 36.81 ps with six offsets and from 1.77 to 36.50 ps with four, and
the four offsets took 30 % less CPU. The eight samples were run with the
charge run at 20 ps in the CI run of f7a6052 and at 100 ps with ``signoff
sim signoff/pll.toml pump --corner tt --samples 8 -j 2`` on the working tree
that followed it, schematic. The 100 ps step cut the CPU of a sample by a third to a half.

======  ===============  ================  ===========
Sample  Zero/ps, 20 ps   Zero/ps, 100 ps   Change/ps
======  ===============  ================  ===========
1       -29.12           -29.07            0.05
2       -24.71           -25.13            0.42
3       -16.07           -16.21            0.14
4       17.06            17.12             0.06
5       7.43             7.25              0.18
6       6.96             6.89              0.07
7       44.82            44.84             0.01
8       -10.74           -10.68            0.06
======  ===============  ================  ===========

Pump operating point
~~~~~~~~~~~~~~~~~~~~

The pump bench runs at the band that pll_ctrl's search picks for 1.2 GHz and
at the pump code that its gain calibration sets on that band, both from the
Python copy of the logic (benches/pllbench/calibration.py) on the oscillator
bench's deck. The search races five bands at vcal, as many runs as the
earlier search for the band nearest 1.2 GHz took, and one more run takes the
chosen band at vedge_lo and vedge_hi. The race and the slip counts take the
wake latency (1.3 ns) and reset pulse (200 ps) that pll_ctrl_search assumes.
A sample runs its own search, so its band and code follow its mismatch.

``signoff sim signoff/pll.toml pump --corner tt -j 2`` on b48522c
(schematic pump group, extracted ring) was compared with the CI run of
28ee2e5, which took the code of the tt table. The plain run and seven
samples kept their band and code and gave the same figures. Sample 1 ran
band 4 at code 6 instead of 7:

==========  ====  ===========  =================  ================  ======================
Run         Band  Code, table  Code, calibration  Static error, ps  Static error, ps, table
==========  ====  ===========  =================  ================  ======================
tt          5     7            7                  2.67              2.67
sample 1    4     7            6                  31.29             30.07
==========  ====  ===========  =================  ================  ======================


Lock window
~~~~~~~~~~~

The lock window bench runs at TMAX = 100 ps with ``.options chgtol=1e-15
trtol=1``. The default charge tolerance of 10 fC is larger than the charge
on most kit cell nodes, so at the default the truncation error estimate does
not shorten the step at an edge, and only a forced 5 ps step held the edges
in place. With the tighter tolerance the step control shortens the step at
every edge, and the largest step bounds only the quiet time between
comparisons. A caller that gives the deck its own largest step, as the fits
do with 50 ps, keeps the default tolerances.

The references are ``signoff sim signoff/pll.toml lockwin --corner CORNER
-j 1`` at 9d3c39d with the 5 ps step. Each study run drove the bench's own
``run()`` at the same commit from a script outside the project, with the
reference run's model header, cell netlist and ngspice start-up file, and
with the largest step and the tolerance line put into the deck. The sides of
the window were held to 5 ps, the reset pulses and the up/dn skew to 3 ps,
and every case label to its reference verdict. Every run gave misjudged = 0
and the reference's ten case labels. All runs are on the schematic, and CPU
is for the whole bench on a shared machine.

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

The 2.5 ps run at fast agrees with the 5 ps reference within 0.05 ps. With
the tight tolerance every step from 50 to 200 ps stays within 0.3 ps of the
reference on each side of the window and on both reset pulses, and within
0.06 ps on the skew. At 200 ps the run takes no less CPU than at 100 ps,
because the truncation error then sets the step nearly everywhere. The run
at 100 ps with the default tolerance moves the late side by 6.7 ps and the
skew by 5.2 ps, so the tolerance and not the step does the work. The 100 ps
step is kept. ``signoff sim signoff/pll.toml lockwin --corner CORNER -j 1``
at 3249d9e, which holds the new setting, gave the study's 100 ps figures to
the last printed digit at tt, slow and fast, with misjudged = 0.

The first two study runs were made without the sign-off start-up file,
which sets ``ngbehavior=hsa``. At fast they gave both sides of the window
and the reset pulse about 4 ps above the runs with the file, so figures
from outside sign-off are compared only with runs that use the same file.

Detector
~~~~~~~~

The detector bench uses the lock window deck without a step of its own, so
it runs at the same setting. ``signoff sim signoff/pll.toml pfd --corner
CORNER -j 1`` at 9d3c39d (5 ps, default tolerance) and at 3249d9e (100 ps,
tight tolerance), schematic, gave the figures below. Each command also runs
its corner at -40 C for the cold rows. Lag and lead are the net pulses at
the 50 ps offsets. The new setting cut the bench's CPU by a factor of six.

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

Detector with the standard-vt reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the schematic figures of ``signoff sim signoff/pll.toml pfd
--corner tt,slow,fast -j 2`` on commit 16de9af, with the lock window bench's
figures (``signoff sim signoff/pll.toml lockwin --corner tt,slow,fast -j
2``, same commit) beside them. The row slow-cold is the -40 C run of the slow
corner, which rows pfd_reset_cold and pfd_reset_wide_cold judge. The row
fast-hot (ff, 1.71 V, 125 C) is not a row of sign-off and comes from
``signoff sim signoff/pll.toml pfd --corner fast --at temp=125 --at
vdd=1.71``. The lock window bench measures the same comparison after ten
comparisons of 0.3 to 1.5 ns, and its wider pulse reads up to 7 ps more.

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_ps
     - reset_wide_ps
     - skew_ps
     - net_lag_ps
     - net_lead_ps
     - lockwin bench
   * - tt
     - 200.7
     - 202.0
     - -1.7
     - 54.1
     - 51.2
     - 198.5 / 205.2
   * - slow
     - 255.6
     - 257.2
     - -1.8
     - 55.5
     - 51.8
     - 252.9 / 259.9
   * - fast
     - 162.2
     - 163.5
     - -1.3
     - 53.4
     - 50.5
     - 159.7 / 166.4
   * - slow-cold
     - 278.4
     - 280.3
     - -2.7
     - 54.2
     - 50.5
     -
   * - fast-hot
     - 191.9
     - 193.3
     - -1.3
     - 55.4
     - 51.6
     -

The net pulses differ from the 50 ps offset by less than 6 ps at every
corner.

Model runs
----------

Step on the test fits
~~~~~~~~~~~~~~~~~~~~~

The model on the hand-made fits file tests/cases/fits_tt.txt, with the
commands of the loop model document's section Step response (settling-check
with ``--gain`` for the last row) on commit 88e6ccc, gave the figures below.
They are model figures, not transistor figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - fb leading / lagging
   * - Preset band and pump code
     - 6 and 7
   * - Lock voltage (V)
     - 0.9094
   * - First phase error (ps)
     - -1999.5 / 1994.7
   * - Settling to 100 ps (cycles), final value from cycles 191 to 200
     - 28 / 28
   * - Settling with the final value from cycles 91 to 100 and 291 to 300
     - 28 and 28 / 28 and 28
   * - Static phase error, cycles 191 to 200 (ps)
     - 4.0 / 4.0
   * - Final value of cycles 91 to 100 and 291 to 300 less that of 191 to
       200 (ps)
     - 1.74 and -0.004 / -1.75 and 0.004
   * - Cycles locked at the end of the first 200
     - 197 / 197
   * - Loop gain g
     - 1.252
   * - Settling with the pump scaled to g = 0.9, 1.15 and 1.4 (cycles)
     - 36, 30 and 26 / 36, 30 and 26

Ring step
~~~~~~~~~

Up to commit 43df890 the model's ring was stepped on a fixed grid of 25 ps.
From 8c1b92b the step is 100 ps and ends early at every change of the
filter's segment. The model and logic benches were run with ``signoff sim
signoff/pll.toml model --corner CORNER -j 1`` and ``signoff sim
signoff/pll.toml logic -j 1`` in a copy of 43df890 and in the branch at
8c1b92b, on the schematic. The two model runs at each corner measured
identical fits, and every figure that the model bench printed was unchanged
at all three corners to the six digits printed. The logic bench printed the
same lines in both runs (failures = 0, cal_fail_flagged = 1,
unknown_outputs = 0). The longer step halved the CPU of the model's runs
and of the logic bench.

The step of run_model.step_response (100 cycles) was run with both models
on the three runs' fits and on tests/cases/fits_tt.txt, by a script outside
the project that loads run_model from each tree. model_error_pct can move by
at most the largest change of the model's error divided by 20 ps, which
bounds it to 0.0003 points here.

.. list-table::
   :header-rows: 1

   * - Step response, model
     - static error (ps), 25 ps / 100 ps
     - settle cycles
     - largest change of the error (ps)
   * - tt fits
     - 0.824 / 0.823
     - 31 / 31
     - 0.004
   * - slow fits
     - 8.139 / 8.140
     - 48 / 48
     - 0.002
   * - fast fits
     - 1.168 / 1.168
     - 22 / 22
     - 0.005
   * - tests/cases/fits_tt.txt
     - 6.160 / 6.160
     - 32 / 32
     - 0.003

The ring edges of an unsynchronised 100 ps step were 66 fs from the exact
integral, and those of the present model are within 1 fs of it.

Jitter budget
~~~~~~~~~~~~~

The budget of the jitter budget document was run on the schematic netlists
of commit ec14384, with the split tail in the V-I converter, before the ring
was drawn. The tt run was ``make jitter CORNER=tt``, which also drew
doc/phase_noise_tt.png. The slow and fast runs were ``python3 -m
pllbench.jitter --corner slow`` and ``--corner fast`` from benches/. Every
figure is an estimate. It has not been run again on the drawn ring, and the
sign-off figure is the model bench's own run of the budget (the datasheet's
electrical characteristics, row jitter).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - preset band, lock voltage (V)
     - 8, 0.953
     - 5, 0.889
     - 13, 0.970
   * - mean capacitance of p0 (fF)
     - 474
     - 442
     - 522
   * - Gamma_rms, Gamma_dc
     - 2.77, 0.012
     - 3.38, 0.238
     - 2.85, -0.184
   * - K (MHz/V)
     - 589
     - 575
     - 729
   * - K_ntail, K_ptail, K_nfix, K_pfix (GHz/V)
     - 0.61, -0.59, 1.43, -0.99
     - 0.29, -0.63, 0.67, -1.02
     - 1.05, -0.58, 2.52, -0.94
   * - R (kOhm), C1 (pF), C2 (pF)
     - 7.00, 57.0, 1.90
     - 8.38, 64.0, 2.14
     - 5.85, 50.4, 1.68
   * - pump code, Icp (uA)
     - 6, 74.2
     - 6, 58.9
     - 7, 108.4
   * - loop gain g, crossover (MHz), margin (degrees)
     - 0.97, 1.98, 62.4
     - 0.90, 1.81, 63.0
     - 1.47, 2.97, 59.0
   * - free-running L at 1 MHz, all sources (dBc/Hz)
     - -86.9
     - -88.4
     - -84.7
   * - free-running L at 1 MHz, ring devices only (dBc/Hz)
     - -97.6
     - -97.2
     - -96.6
   * - rms jitter, 10 kHz to 25 MHz (ps)
     - 7.5
     - 7.1
     - 7.0
   * - rms jitter at g = 0.9, 1.15 and 1.4 (ps)
     - 7.8, 6.7, 6.0
     - 7.1, 6.2, 5.6
     - 9.6, 8.2, 7.2
   * - V-I converter (ps)
     - 7.0
     - 6.4
     - 6.7
   * - bias generator (ps)
     - 0.7
     - 0.7
     - 0.5
   * - ring headers, footers and run switches (ps)
     - 1.8
     - 1.9
     - 1.6
   * - ring inverters (ps)
     - 1.3
     - 1.7
     - 0.9
   * - filter resistor, pump (ps)
     - 0.8, 0.7
     - 1.0, 0.8
     - 0.7, 0.7

The bank switches, the buffer, the hold devices and the divider and run
buffer on the ring's nodes added under 0.05 ps together. The pump codes came
from the code table of tt, which put g at the lower edge of the usable
window at slow and above it at fast.

The eight largest single sources at every corner were devices of the V-I
converter. The nfix and ntail diodes (xvtoi.xnfix_diode and xvtoi.xndiode)
led with 4.0 and 3.9 ps at tt and 2.2 to 4.5 ps over the corners, and the
ptail reference (xvtoi.xpref) followed with 1.6 to 2.8 ps. These three are
two fingers of the ring's footers with 4.1 um2 of gate each, which keeps the
fixed and tuning shares at finger counts. The pair's tail (xtaila), the sum
device (xsum), the fixed sinks, the pfix diode and the copy device (xcopy)
gave 0.8 to 1.9 ps each. Without the three references the rest of the
converter would still give 3.1 to 3.8 ps and the sources outside it 2.2 to
3.0 ps, or 3.8 to 4.9 ps in all, so the 3 ps goal needs lower flicker noise
across the whole converter. At fast the thermal noise of xbuffer.xn4 and of
the three run switches came out negative and was taken as zero.

The single tail of commit f1ac3e4 gave 24.9, 30.8 and 22.3 ps at tt, slow
and fast by the same method. On that netlist the model bench's shortened
runs (20 kicks 3 periods apart and a sensitivity run of 10 cycles) gave
25.09 ps at tt where the full budget gave 24.94 ps.

Gain calibration across temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs the logic's cold search and calibration on each run's
fits and reports g with the codes the logic chose. It was run at tt, slow
and fast and at the slow-cold and fast-hot crossings, on 24a5a5e with the plain difference and on c607f2e with the weighted sum
(``signoff sim signoff/pll.toml model --corner tt,slow,fast -j 3``,
``--corner slow --at temp=-40`` and ``--corner fast --at temp=125 --at
vdd=1.71``). The slow corner runs at 125 degrees and the fast one at -40.
The tt row of 24a5a5e is the CI run of 1fcaf85, whose rule was the same.

.. list-table::
   :header-rows: 1

   * - Run
     - g at N = 16 / 20 / 24, plain difference
     - g at N = 16 / 20 / 24, weighted sum
     - Phase margin, weighted sum (degrees)
   * - tt, 1.8 V
     - 1.08 / 1.10 / 1.07
     - 1.082 / 1.096 / 1.070
     - 61.7 / 61.7 / 61.8
   * - ss, 1.71 V, 125 C (slow)
     - 1.252 / 1.071 / 1.332
     - 1.252 / 1.071 / 1.140
     - 59.2 / 61.3 / 60.6
   * - ff, 1.89 V, -40 C (fast)
     - 1.116 / 1.108 / 1.081
     - 0.926 / 0.920 / 1.081
     - 60.9 / 60.9 / 60.8
   * - ss, 1.71 V, -40 C (slow-cold crossing)
     - 1.075 / 1.489 / 1.434
     - 1.075 / 1.285 / 1.238
     - 61.6 / 59.4 / 59.9
   * - ff, 1.71 V, 125 C (fast-hot crossing)
     - 1.098 / 1.375 / 1.079
     - 1.098 / 1.181 / 1.079
     - 61.2 / 60.8 / 61.2

On c607f2e every row of these runs was met except the stretch figures of
relock (1 us, which gate nothing) at slow and at the slow-cold crossing.
Relock after standby at slow rose from
0.81 us in the CI run of 1fcaf85 to 1.05 us, because N = 24 now runs there
on code 7 (g 1.14) where code 8 gave 1.33. Its worst case is the wake after
50 ms of standby, with 0.23 us of preset, 0.45 us acquiring and 0.37 us of
lock count. At the slow-cold crossing, relock after standby and after a
rate change went from 1.01 and 1.05 us to 1.09 and 1.11 us, over the
stretch figure before and after, and at the fast-hot crossing from 0.73
and 0.77 us to 0.79 and 0.83 us. The steps at g = 0.9 and 1.4 settle in
37 and 27, 40 and 28, and 33 and 25 cycles at tt, slow and fast, as
before, and the jitter estimate rose from 5.21 to 5.62 ps at slow and from
5.81 to 6.34 ps at the slow-cold crossing with the lower g at N = 24.

A loop searched at one temperature end and run at the other keeps its band
and code while vctrl moves. The table gives g for the band and code chosen
at one end, taken with the loop_gain of benches/pllbench/calibration.py on
the fits of the other end at the lock voltage, which lies inside the window
in every case. The slow rows use fits_58fd0db_slow_cold.txt and
fits_b93bd50_slow.txt of tests/cases, which reproduce the figures of the
24a5a5e runs for the plain difference. The fast rows are those of 24a5a5e,
whose fits at ff, 1.89 V, 125 C are not committed. The model bench on
c607f2e at that condition stopped in its bias fit (Design failures, Control
logic), so the fast rows were not recomputed. Fast N = 16 and 20 now take
code 5 at -40 C where the plain difference took 6, which scales their g
run hot by the ratio of the code currents (0.83) to about 0.46.

.. list-table::
   :header-rows: 1

   * - Searched, run
     - g at N = 16 / 20 / 24, plain difference
     - g at N = 16 / 20 / 24, weighted sum
   * - slow, -40 C, 125 C
     - 1.311 / 1.542 / 1.417
     - 1.311 / 1.329 / 1.222
   * - slow, 125 C, -40 C
     - 0.838 / 0.763 / 1.127
     - 0.838 / 0.763 / 0.966
   * - fast, -40 C, 125 C
     - 0.560 / 0.558 / 0.547
     - not run (about 0.46 / 0.46 / 0.547)
   * - fast, 125 C, -40 C
     - 1.735 / 1.753 / 1.701
     - not run

That is a shift of about two times at fast, where the plan expected 1.37.
The loop equations on the plan's filter give 60.0 degrees at g = 0.46 and
55.5 degrees at g = 1.75, so the margin holds across the swap, but the
settling there lies outside the g of 0.9 to 1.4 that rows
model_settling_low_gain and model_settling_high_gain cover. This shift is a
characteristic of the calibration and is not judged by a row.

Drawn ring
----------

The range_high_drawn bench was run with ``signoff sim signoff/ring.toml ring
--corner CORNER`` on the drawn cells and again with ``--schematic``, on
commit 7ee5f77 (fixed sinks at W = 136 um). The schematic has carried no
ring wire load since the ring was drawn. The table gives the extracted
frequency at vcal over the schematic one. The extracted figures themselves
are in the datasheet's electrical characteristics, rows band_top_at_vcal,
band_bottom_at_vcal and band_top_at_vcal_cold.

=====================  ==============  ===============
Corner                 Band 0 ratio    Band 31 ratio
=====================  ==============  ===============
tt                     0.742           0.909
slow                   0.740           0.909
fast                   0.738           0.910
ss, 1.71 V, -40 C      0.750           0.908
=====================  ==============  ===============

Planted faults
--------------

Detector reset delay removed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a copy of commit 16de9af with tests/faults/pfd_reset_delay_removed.patch
applied, ``signoff sim signoff/pll.toml pfd --corner tt,slow`` and ``--corner
fast``, schematic, gave the figures below. At zero offset neither pulse reaches half
the supply, so reset_ps and reset_wide_ps are 0 at every corner and at -40 C,
a dead zone, and the rows fail at all three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_ps
     - reset_wide_ps
     - net_lag_ps
     - net_lead_ps
   * - tt
     - 0
     - 0
     - 148.9
     - 139.4
   * - slow
     - 0
     - 0
     - 171.7
     - 159.2
   * - fast
     - 0
     - 0
     - 131.3
     - 123.8

On the extracted kit cells the fault first stopped the bench, because its
a21oi_2 had no extraction. With make cells scanning tests/faults (cf180fa),
``signoff sim signoff/pll.toml pfd`` at each corner, schematic, on a copy of
03305b6 with the patch applied gave the figures below. The pulses now reach
half the supply at most corners, but the narrower one stays under 150 ps,
and row pfd_reset fails at all three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - reset_ps
     - reset_wide_ps
     - net_lag_ps
     - net_lead_ps
   * - tt
     - 92.1
     - 116.9
     - 196.1
     - 138.0
   * - tt, -40 C
     - 70.6
     - 105.6
     - 194.6
     - 180.5
   * - slow
     - 138.6
     - 166.9
     - 179.5
     - 127.7
   * - slow, -40 C
     - 0
     - 109.8
     - 239.5
     - 214.6
   * - fast
     - 77.5
     - 96.9
     - 165.0
     - 130.0

Filter resistor halved
~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/pll.toml filter --corner CORNER`` on the schematic
filter, in a copy of the working tree of 42058a2 with the filter bench added
and tests/faults/filter_resistor_halved.patch applied, measured the resistor
at 3639, 4346 and 3047 ohm at tt, slow and fast. In the plan's loop that is
a loop gain of 0.52, 0.62 and 0.44 and margins of 50.7, 57.9 and 42.3
degrees. Row filter_margin_plan fails at tt and fast, so the fault is
caught. At slow the kit's resistor comes out 20 % above tt and the patched
margin stays over 55 degrees.

CI runs
-------

Each run is ``.ci/run`` on a clean clone beside the checkout with an empty
HOME, timed by /usr/bin/time. CPU is the user and system time of the whole
run. Every run below exited 0 with SIGNOFF PASS for signoff/pll.toml and
signoff/ring.toml, all four planted faults caught.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Wall (min)
     - CPU (min)
     - Beside it
   * - 54e3778
     - 8
     - 28.5
     - 162.9
     - make loop and make jitter, one core each
   * - 36bb944
     - 2 (taskset -c 0,1)
     - 88.8
     - 172.1
     - the run of ac00fd9 on the other six cores for its first hour
   * - ac00fd9
     - 6 (taskset -c 2-7)
     - 33.5
     - 177.2
     - the 2-core run on the other two cores
   * - 386569b
     - 8
     - 32.2
     - 214.4
     - nothing else of this project
   * - 74ed7cf
     - 8
     - 29.7
     - 202.0
     - nothing else of this project
   * - 46f3b63
     - 6 (taskset -c 2-7)
     - 36.7
     - 195.9
     - the 2-core run on the other two cores
   * - 46f3b63
     - 2 (taskset -c 0,1)
     - 97.6
     - 189.4
     - the 6-core run on the other six cores for its first 37 minutes

Both 2-core runs stay within the 110 minutes allowed on the smallest
machine. The CPU of every run is over the 160 minutes that CI is allowed.
The run of 386569b had the machine to itself and still took the most: its
loop bench took 75.8 minutes against 47.4 in a run of 28ee2e5 on an earlier
day, with the same loop deck, so the machine ran about 1.6 times slower
that day and CPU figures from different days can't be compared. Of the
CPU added since 28ee2e5 the flow bench takes about 9 minutes and the bias
bench's finer step about 2. The benches are deterministic, and the runs of
54e3778, 36bb944 and ac00fd9 gave equal figures.

The run of 74ed7cf is the first with the kit cells extracted from their
layouts. Its benches took, in minutes of CPU summed over their run folders:
loop 72.7, pump 30.9, model 29.4, vco 17.1, drift 15.2, logic 12.7,
lockwin 8.6, flow 8.4 (on two threads), bias 1.7, pfd 0.8 and filter under
0.1. The lockwin bench's clear run adds about 1.5 minutes over the three
corners. The two runs of 46f3b63, whose code is that of 74ed7cf, gave the same
figures.

Crossings
---------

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
~~~~~~~~~~~~~~~~~~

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
~~~~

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
~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~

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

Lock window on the extracted kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs above took the kit's standard cells from the kit's plain netlist.
After the move to cells extracted from the kit's layouts (make cells), the
lock window bench and its check deck ran on 520f6fc at the corners and at
every crossing, schematic, with the commands above and ``-j 1``. The bench's
rows are met everywhere, with no comparison misjudged and late read low in
all eight comparisons without error of the clear run (row lockwin_clear).
The passives crossings change neither the window nor the clear.

.. list-table::
   :header-rows: 1

   * - Place
     - Window, fb leading / lagging (ns)
     - Clear (ps)
     - Shortest clear that resets the flop (ps)
     - Ratio
   * - tt
     - 0.589 / 0.627
     - 590
     - 319
     - 1.85
   * - slow
     - 0.864 / 0.899
     - 795
     - 458
     - 1.74
   * - fast
     - 0.434 / 0.464
     - 435
     - 253
     - 1.72
   * - slow_cold
     - 0.770 / 0.811
     - 726
     - 490
     - 1.48
   * - fast_hot
     - 0.602 / 0.636
     - 609
     - 267
     - 2.28
   * - fast_passives_high
     - 0.434 / 0.464
     - 435
     - 253
     - 1.72
   * - slow_passives_low
     - 0.864 / 0.899
     - 795
     - 458
     - 1.74

The last three columns come from ``make lockwin-clear-check CORNER=PLACE``,
which took about 37 s of CPU at each place. The bench took about 210 s of
CPU a place (635 s for tt, slow and fast on eb1a6d4).

The other benches and check decks ran again on f2d73d2, which brought the
extracted kit cells in, at tt, slow and fast and at the four crossings
(``signoff sim signoff/pll.toml vco drift bias filter pump --corner
tt,slow,fast -j 3``, the check decks through their make targets and ``make
crossing-checks``, and ``signoff run signoff/ring.toml``). Every row and
every deck's own flag is met, and the ring's configuration gives SIGNOFF
PASS. Most figures are equal to the printed digits. The divider's N = 24
latency rose by 110 to 210 ps at the crossings (1153, 735, 628 and 1082 ps
at slow_cold, fast_hot, fast_passives_high and slow_passives_low), the low
comparator's offset fell by 0.2 to 0.6 mV there, and the amplifier's
recovery at slow_cold is 10.3 ns. The pump's figures of that run predate
the detector's retune and are not given. Code 1 of the pump still misses
2 % at three crossings (2.06, 3.50 and 2.01 %), as before. With the
extracted cells the divider deck took 402 to 623 s of CPU a place and the
vmon deck about 10 minutes.

Cases left open
~~~~~~~~~~~~~~~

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
