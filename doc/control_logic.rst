Control logic
=============

pll_ctrl is the PLL's control logic in synthesisable SystemVerilog for
sky130_fd_sc_hd. It searches the band of each ratio, calibrates the
ratio's pump code on that band, closes and watches the loop, and keeps the
codes in its registers. It runs on ref_clk alone. rst_n clears every flop
asynchronously and is released through a two-flop synchroniser, so every
output is defined from the first edge of reset. The analog inputs (up, dn,
late, vhi, vlo) reach the logic through two-flop synchronisers. up, dn and
late are first sampled on the falling edge of ref_clk, where a locked loop
has no pulse. late must never be sampled on the rising edge, because the
lock window clears it shortly after that edge and a flop behind the clock
tree would see it cleared. The flow must constrain late as an input
launched at the rising edge. The standby and ratio pins and the register
port are taken to be synchronous to ref_clk.

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Content
   * - pll_ctrl
     - rtl/pll_ctrl.sv
     - top level, falling-edge samples of up, dn and late, ratio
       selection, icp output register
   * - pll_ctrl_seq
     - rtl/pll_ctrl_seq.sv
     - mode sequencer, reset and standby counts, acquire time-out
   * - pll_ctrl_search
     - rtl/pll_ctrl_search.sv
     - band search and gain calibration of one ratio
   * - pll_ctrl_gain
     - rtl/pll_ctrl_gain.sv
     - pump code from the calibration's slip count
   * - pll_ctrl_lock
     - rtl/pll_ctrl_lock.sv
     - lock and loss-of-lock counts
   * - pll_ctrl_track
     - rtl/pll_ctrl_track.sv
     - code tracking from vhi and vlo
   * - pll_ctrl_regs
     - rtl/pll_ctrl_regs.sv
     - register block and read port
   * - pll_ctrl_sync
     - rtl/pll_ctrl_sync.sv
     - two-flop synchroniser
   * - pll_ctrl_reset_sync
     - rtl/pll_ctrl_reset_sync.sv
     - reset synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Content
   * - ref_clk
     - in
     - 50 MHz reference, the logic's only clock
   * - rst_n
     - in
     - reset, asserted low asynchronously, released synchronously
   * - standby
     - in
     - standby request, combined with the control register's standby bit
   * - ratio[1:0]
     - in
     - 0, 1 and 2 select N = 16, 20 and 24, and 3 is reserved
   * - addr[4:0], wdata[7:0], we
     - in
     - register write port, written on the rising edge of ref_clk
   * - rdata[7:0]
     - out
     - register read data of addr, one cycle after addr
   * - up, dn, late, vhi, vlo
     - in
     - detector, lock window and window comparators of pll_core
   * - locked
     - out
     - high in the locked mode only
   * - cal_fail
     - out
     - a search ended on an end code whose sign held at the window edge, a
       gain calibration needed a pump code outside 1 to 15, or acquire
       failed twice
   * - bias_start
     - out
     - bypass of the nbias filter during the first part of reset
   * - run
     - out
     - run_req of pll_core, retimed there by the wake flop
   * - cp_en, preset, vsel[1:0]
     - out
     - pump enable, filter preset and its tap (00 vcal, 01 vedge_lo, 10
       vedge_hi)
   * - icp[3:0], band[4:0], sel[1:0]
     - out
     - pump code of the running ratio, band code and divider select

bias_en of pll_core is tied high at the top level, so the bias stays on in
standby.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Content
   * - 0x00
     - control
     - 0x00
     - bits 1:0 ratio, bit 2 standby, bit 3 restart (write 1, reads 0),
       bit 4 ratio source
   * - 0x01
     - status
     - 0x00
     - bit 0 locked, bit 1 cal_fail, bits 4:2 mode (read only)
   * - 0x02 to 0x04
     - band code of N = 16, 20 and 24
     - 16
     - bits 4:0, written by the search and by tracking
   * - 0x05 to 0x07
     - pump code of N = 16, 20 and 24
     - 8
     - bits 3:0, written by the gain calibration
   * - 0x08
     - slip count
     - 0x00
     - difference of the last calibration's two counts, two's complement
       (read only)

Unmapped addresses read 0 and ignore writes, and so do writes to the read
only registers. A register write wins over an update from the search,
the calibration or tracking in the same cycle. The pins and the
control register combine as follows:

- Standby is requested while the standby pin or the standby bit is high.
- The ratio comes from the pins while the ratio source bit is 0 and from the
  control register's ratio field while it is 1. A requested ratio of 3 leaves
  the running ratio unchanged.
- Writing 1 to restart starts a new cold search of all three ratios and
  clears cal_fail. A restart written in standby takes effect at the wake.

A write to the band code of the running ratio changes nothing while the
loop runs. The next restart uses it, and because the code then differs from
the running band, that restart goes through the preset path. A pump code
write reaches icp in the next cycle, for the running ratio too, and holds
until the next search of that ratio calibrates it again.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - State
     - run
     - cp_en
     - preset
     - Left by
   * - reset
     - 0
     - 0
     - 0
     - 1
     - the end of RESET_CYCLES
   * - search
     - 1
     - per step
     - 0
     - 1
     - the last pending ratio searched and calibrated, then the preset path
   * - acquire
     - 2
     - 1
     - 1 after 2 cycles
     - 0
     - 16 consecutive cycles with late low
   * - locked
     - 3
     - 1
     - 1
     - 0
     - 4 consecutive cycles with late high, standby, rate change
   * - standby
     - 4
     - 0
     - 0
     - 0
     - standby low
   * - preset wake
     - 5
     - 0
     - 0
     - 1
     - 5 cycles when vctrl starts between the taps, otherwise 8 cycles
       with vctrl between the taps

Reset holds bias_start high for BIAS_START_CYCLES, then holds the rest of
RESET_CYCLES with bias_start low. A cold start then searches and calibrates
N = 16, 20 and 24 in turn and acquires the requested ratio through the
preset path, about 2110 cycles (42 us) after reset.

In acquire the pump is enabled two cycles after run, once the wake flop has
passed run to the ring. Lock is counted once the synchronisers have been
flushed. late, and an up or dn seen high at the falling edge of ref, count
as late. After 256 cycles without lock, acquire searches its ratio once more,
and a second time-out sets cal_fail and keeps the loop closed. Loss of lock
searches the running ratio again.

While locked, vhi or vlo held for 64 cycles moves all three band codes one
step toward the centre (vhi to the faster band, vlo to the slower band).
The running band is never changed while locked. Tracking then waits until
a restart has used the new codes.

Standby stops the ring, tri-states the pump and leaves preset low, so the
filter keeps vctrl. On standby low, run rises on the next reference edge
when the wake is short. The wake goes through the preset path when standby
lasted more than 2^16 cycles (STANDBY_CYCLES of pll_ctrl_seq, 1.31 ms),
when the ratio changed, or when the running ratio's band code differs from
the band that the filter last held. 2^16 cycles is the time in which the
pump's off-state leakage at 125 C moves vctrl by 30 mV. vhi and vlo can't
replace the count, because leakage can carry vctrl from one tap to the
other with neither flag set. A rate change in acquire or locked also takes
the preset path. A search interrupted by standby is started again at the
wake for the ratios that it had not finished. A rate change during a
search takes effect when the search ends.

The preset path holds the ring stopped while the amplifier drives both
filter nodes to vcal, and then restarts ring and divider together on a
reference edge. The ring is kept stopped rather than running during the
preset, so that the restart is phase aligned. The amplifier slews the
filter by about 0.05 V a cycle. When vhi and vlo are both low as the preset
begins, vctrl lies within 0.24 V of vcal and the preset lasts 5 cycles.
Otherwise the count of 8 cycles starts only once vhi and vlo are both low,
at most 48 cycles after the preset began, because a filter left at a rail
needs about twice the 0.4 V that 8 cycles give. A change of the ratio
during the preset starts the count again.

Band search
-----------

Each search step presets the filter, stops the ring for the preset count,
then raises run and races fb against ref for 38 cycles, which covers 32
reference comparisons and the latency of the output register, the wake flop,
the first divider period and the synchroniser. The first cycle at which up
or dn is seen high at the falling edge of ref gives the sign of the
frequency error (up means the band is slow) and its size, because it is
seen after about 0.5/\|error\| cycles. A race with no high sample is closer
than the search resolution of 1.56 %.

A binary search over the five code bits follows, starting at band 16. A
slow band clears its trial bit, and a fast or close band keeps it. The
search ends on the pair of neighbours c and c + 1, where c is the last kept
trial and c + 1 the last cleared one, both already raced. Of the two, the
band with the smaller error is chosen, and band c on a tie. A race with no
high sample is the nearer one. When every trial was cleared, band 0 is
raced once more and compared with band 1 in the same way.

The two bands are not compared by the cycle of their first high sample
alone, because the first fb edge trails its reference edge by the wake
latency. A fast band shows dn at the falling edge before a reference edge
only once it has gathered half a period plus the latency, while a slow band
shows up after a reference edge once it has gathered half a period less the
latency and the detector's reset pulse. Compared by cycle, a band at +3.9 %
would beat one at -2.6 % with the 2.1 ns latency fitted at slow. Each
band's error is therefore taken as its own phase threshold over the number
of comparisons before its first high sample, less half a comparison. The
thresholds use WAKE_LATENCY_PS = 1300 and RESET_PULSE_PS = 200 of
pll_ctrl_search, and a clock tree behind pll_ctrl shortens the effective
latency by its delay. A latency wrong by 0.8 ns moves the choice only
between bands whose errors lie within about 16 % of each other.

At an end code with the same sign (band 31 still fast, or band 0 still
slow), the end code is raced again with the filter preset to the window
edge, vedge_lo for band 31 and vedge_hi for band 0. Only if the sign holds
there is cal_fail set. The loop is then closed on the end code. A preset to
either edge tap lasts 12 cycles, because the amplifier needs 7.2 cycles for
the 0.36 V from vcal.

Gain calibration
----------------

The chosen band, an end code included, is then calibrated for the pump
code of its ratio. With the ring stopped, the filter is preset to vedge_lo,
and then the ring runs for 132 cycles with the filter held there. The cycle
slips of fb against ref are counted over 128 of them, from the first sample
that can show the race. A sample with dn alone after one without it counts
+1 (fb has gained a cycle), and one with up alone after one without it
counts -1. A sample with both high lies inside the detector's reset pulse
and counts as neither. The same count is then made with the filter preset
to vedge_hi. The difference D of the two counts is 128 (f(vedge_hi) -
f(vedge_lo)) / (N fref), so it measures the band's secant gain over the
0.4 vdd between the edge taps relative to N.

Both presets last 32 cycles. The amplifier needs 14.4 cycles for the 0.72 V
between the edge taps, which the filter crosses before the second count,
and before the first count too when band 0 has raced at vedge_hi. Twice
that time keeps the counts settled at a 100 MHz reference as well.

The pump code is CAL_GAIN / W rounded, where W is three times the count at
vedge_hi less the count at vedge_lo, and CAL_GAIN = 493 in
pll_ctrl_search. On a straight curve through vcal, W is twice D. The
constant is the code for g = 1.15 against the loop gain of 100 uA x
7.0 kohm x 450 MHz/V / 24 at g = 1, with the edge taps 0.72 V apart at
1.8 V, 12.5 uA a code and a weighted secant (W / 2 over the 0.4 vdd) of
0.775 times the slope at the lock voltage. N drops out, because W and the
loop gain both scale with K/N. Icp R of the pump follows vdd as the tap
difference does, so vdd drops out too on silicon. A W whose code would lie
above 15 (W of 31 or less, a flat band or a count of the wrong sign) keeps
code 15 and sets cal_fail. The code is written to the ratio's pump code
register, and D to the slip count register. A count can't pass 64, one
slip every second sample, so W stays under 257 and the code at 2 or more.
The rule's other limit, code 1 with cal_fail, would need a W of 986.

The weights come from the ring's tuning curve, which is steepest near
0.7 V and flattens toward both edge taps, while the loops lock between
0.81 and 0.98 V, on either side of vcal. A band that locks below vcal sits
on the steeper part, and the model's fits, which have a knot at vcal, give
it a slope up to 1.4 times that of a band locked just above. On the fits of
the extracted ring at tt, slow, fast and the slow-cold and fast-hot
crossings, the plain secant from vedge_lo to vedge_hi lies between 0.71
and 1.03 of the slope at the lock voltage, and only two constants on D
(265 and 266) held g inside the usable range with the code steps. A band
that locks lower gathers more of its count at vedge_hi and less at
vedge_lo, so the weighted sum reads its steeper slope, and every constant
from 474 to 513 on W holds the range. 493 is their geometric centre
(Design failures, Control logic).

The calibration adds 328 cycles to the search of each ratio. A copy of the
rule, of the count on the model's detector and of the band search is kept
in benches/pllbench/calibration.py. Its tests read CAL_GAIN and the
search's constants from the RTL and compare the code for every W from -512
to 511 with pll_ctrl_gain in Icarus. The table below was printed by
``make gain-table`` (``python3 benches/pllbench/calibration.py`` on the
five fits files) on commit c607f2e. The fits are the copies in tests/cases
of the model's fits of the extracted ring that the sign-off run of b93bd50
made at tt, slow and fast (fits_b93bd50_tt.txt, fits_b93bd50_slow.txt and
fits_b93bd50_fast.txt) and that the model bench made on 58fd0db at the
slow-cold and fast-hot crossings (fits_58fd0db_slow_cold.txt and
fits_58fd0db_fast_hot.txt). The band is the one that the search chooses,
which is also the nearest band at vcal for every entry.

.. list-table::
   :header-rows: 1

   * - Fits
     - N
     - Band
     - D
     - W
     - Code
     - g
   * - tt
     - 16, 20, 24
     - 14, 9, 5
     - 46, 43, 43
     - 86, 73, 75
     - 6, 7, 7
     - 1.082, 1.096, 1.071
   * - slow
     - 16, 20, 24
     - 9, 5, 1
     - 39, 38, 36
     - 69, 62, 66
     - 7, 8, 7
     - 1.252, 1.071, 1.140
   * - fast
     - 16, 20, 24
     - 22, 15, 10
     - 50, 50, 48
     - 92, 92, 86
     - 5, 5, 6
     - 0.926, 0.920, 1.081
   * - slow-cold
     - 16, 20, 24
     - 8, 3, 0
     - 43, 43, 41
     - 75, 83, 79
     - 7, 6, 6
     - 1.075, 1.285, 1.238
   * - fast-hot
     - 16, 20, 24
     - 19, 12, 8
     - 43, 44, 43
     - 75, 80, 73
     - 7, 6, 7
     - 1.098, 1.181, 1.079

g is taken with the fitted curve's slope at the lock voltage and the mean of
the code's fitted up and down currents. It lies between 0.920 and 1.285,
inside the usable 0.9 to 1.4, with a geometric mean of 1.10. The codes
step by 14 to 20 % here, which sets most of the spread. The plain difference
with CAL_GAIN = 289, the rule of 5bef2a1, chose one code more at slow
N = 24, fast N = 16 and 20, slow-cold N = 20 and 24 and fast-hot N = 20,
and gave g of 1.489 and 1.434 at slow-cold N = 20 and 24. The
logic bench's cases extracted_tt_20, extracted_slow_24 and
extracted_fast_16 calibrate on the fits of b93bd50, and every one of their
calibrations equals the table's at 0, 250 and 500 ps (logic bench on
c607f2e and 9ac041d). On the straight-line fits of tests/cases, whose weighted secant
equals the slope, the rule gives g from 0.78 to 1.05, because it expects
the ring's curve.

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

The logic has no temperature input, and it calibrates again on two paths.
Writing 1 to the restart bit (bit 3 of the control register) searches and
calibrates all three ratios at the present temperature and then acquires
the requested ratio, about 1730 cycles (35 us) with the loop unlocked
(logic bench case restart_write). A loss of lock searches and calibrates
the running ratio again. Tracking moves the band codes only, so a pump code
otherwise holds from its last calibration. An integrator whose die
temperature can move by a large part of its range while the PHY runs should
write restart after such a change, at a time when the PHY can spare the
relock, for example in a training or refresh interval.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Use
   * - BIAS_START_CYCLES
     - 256
     - cycles of bias_start at the start of reset
   * - RESET_CYCLES
     - 384
     - length of reset before the cold search

The defaults are the counts that the bias bench holds to its nbias_settle
rows. At ss, 1.71 V and -40 C the tail current is within 0.44 % of its final
value at the end of reset, where 128 and 256 cycles left it 5 % low. The
loop model's fits use planning values of the bias settling (0.5 us with
bias_start high and 5 us without).

Verification
------------

The logic bench is the command bench logic of signoff/pll.toml, run by
``python3 benches/logic/run_logic.py`` (``signoff sim signoff/pll.toml
logic``). It runs the reset test and then each case of the self-checking
testbench benches/logic/pll_logic_tb.sv in its own Icarus run, with pll_ctrl
closed around the loop model (pll_model) and a fits file of tests/cases/.
Every case is run three times, with pll_ctrl's clock delayed behind the
reference at the pins by 0, 250 and 500 ps (``+clock_tree_ps``), as a
clock tree would delay it. The model and the testbench's own timing stay
on the undelayed reference. The bench prints failures (the testbench's own
failed checks plus the model's assertion errors, over every case and
delay), cal_fail_flagged (1 when the unreachable case ends with cal_fail
set and the loop closed on band 0 at every delay) and unknown_outputs, and
the same figures for each delay on its error output. ``run_logic.py CASE
...`` and ``--clock-tree-ps DELAY`` run part of the bench and print no
figures.

Every case also checks, on every cycle, that cp_en and preset are never high
together, that locked goes with a closed loop, an unchanged band and icp
equal to the running ratio's pump code, that standby leaves run, cp_en and
preset low, and that lock is asserted only after 16 comparisons under 1 ns.
A chosen band is judged against the model's settled band curves at vcal,
and must lie within the search resolution of the nearest band. A time limit
of 2 µs is 100 cycles of 20 ns.

The testbench prints every gain calibration with its ratio, band, reference
period and clock-tree delay. The runner counts a failure for each of the
band, the count at vedge_lo, the difference, the code and the range flag
that differs from benches/pllbench/calibration.py on the case's fits, which
emulates the search and the model's detector edge by edge, and for a case
that printed no calibration. The fits files of the bench carry
lockwin_clear_s, the clear delay of late, which this model accepts without
reading it.
At the end of every case the testbench reads registers 0x05 to 0x08
through the port and compares them with the calibrations and its own
writes.

.. list-table::
   :header-rows: 1

   * - Case
     - Fits
     - Stimulus and checks
     - Result
   * - cold_16, cold_20, cold_24
     - tt
     - cold start at each ratio, lock within 2500 cycles, cal_fail low, the
       nearest band for all three ratios
     - pass, lock after 2106 to 2110 cycles (42.1 to 42.2 us)
   * - rate_changes
     - tt
     - all six rate changes in turn, each through a preset of 5 cycles,
       relock within 2 µs, running band equal to the ratio's code
     - pass, relock after 31 to 33 cycles (0.62 to 0.66 us)
   * - standby_short, standby_under, standby_over
     - tt
     - standby of 200, 2^16 - 1 and 2^16 + 1 cycles, wake without, without
       and with the preset path, relock within 2 µs, a preset of 5 cycles
     - pass, relock after 24, 68 and 30 to 31 cycles (0.48, 1.36 and 0.60
       to 0.62 us). The tt fits' leakage of 9 nA moves vctrl by 0.2 V in
       2^16 cycles, against the 30 mV that the count is set for, which slows
       standby_under
   * - ref_jump_5ns
     - tt
     - a 5 ns jump of the reference while locked, loss within 12 cycles,
       relock after a new search with cal_fail low
     - pass, relock 594 to 595 cycles after the jump
   * - unreachable
     - tt
     - a 100 MHz reference at N = 24 asks 2.4 GHz of band 0, cal_fail set,
       code 0, loop closed and not locked 5000 cycles after reset. Reset is
       held for 4 us, because the reset count at twice the reference rate
       leaves the model's bias 0.3 % low in the first calibration
     - pass
   * - gain_low
     - gain_low
     - every band's slope cut to a quarter about vcal, so that W is 22 to 28
       and needs a code above 15. cal_fail set, code 15 for all three
       ratios, loop closed
     - pass
   * - drift_vhi
     - tt
     - the reference raised slowly while locked until vhi is set, so that the
       lock voltage drifts as with a heating die. Tracking steps the three
       codes exactly once in 2000 further cycles, and a short standby then
       relocks on the new code within 2 µs through a preset of at least 8
       cycles, because vhi is set
     - pass, one step, relock after 76 to 77 cycles (1.36 to 1.38 us)
   * - band_slow_4p7, band_fast_4p7
     - tt
     - a rate change to N = 24 with the reference set so that the band is
       4.7 % slow or fast at vcal, lock within 400 cycles and only after 16
       comparisons under 1 ns
     - pass, lock after 60 to 61 cycles (1.15 to 1.28 us)
   * - rail_high, rail_low
     - tt
     - vctrl clamped at 1.8 V or 0 V while locked (the filter's bench hook),
       loss within 8 cycles, relock after release
     - pass, loss after 7 cycles, lock 608 to 610 cycles after the release
   * - slow_fits_24, fast_fits_16
     - slow, fast
     - band 0 at vcal 2.6 % under 1.2 GHz at N = 24, band 31 above 800 MHz
       at N = 16, both locking with cal_fail low on the nearest band
     - pass
   * - extracted_tt_20, extracted_slow_24, extracted_fast_16
     - b93bd50_tt, b93bd50_slow, b93bd50_fast
     - cold start on the model's fits of the extracted ring from the
       sign-off run of b93bd50, lock at N = 20, 24 and 16 within 2500
       cycles, cal_fail low, the nearest band for all three ratios
     - pass, lock after 2104 to 2115 cycles, the calibrations of the gain
       table at every delay
   * - neighbours
     - neighbours
     - bands at -3.0 % and +6.1 % of 1.2 GHz at vcal, the -3.0 % band chosen
     - pass
   * - latency_slow, latency_slow_fitted
     - latency_slow, latency_slow_fitted
     - bands 4 and 5 at +3.9 % and -2.6 % of 1.2 GHz at vcal on the slow
       fits, with the wake latency of the slow fits file (1.3 ns) and the
       2119 ps fitted at slow by the model bench, the -2.6 % band chosen
     - pass
   * - latency_slow_mirror
     - latency_slow_mirror
     - bands 4 and 5 at +2.6 % and -3.9 %, latency 1.3 ns, the +2.6 % band
       chosen
     - pass
   * - registers
     - tt
     - reads while locked, writes to unmapped addresses, to status and to
       the slip count (no effect, unmapped read 0), a pump code write to
       N = 16 (bits 7:4 dropped) and one to the running ratio (at icp in
       the next cycle, lock kept), a write to the running ratio's band used
       only at the next restart, ratio and standby from the control
       register
     - pass
   * - restart_write
     - tt
     - restart written to the control register while locked at N = 24, a
       new search and calibration of all three ratios, cal_fail low, the
       nearest band for each, lock within 2500 cycles
     - pass, relock 1725 to 1727 cycles after the write (logic bench on
       9ac041d)
   * - mid_search_standby, mid_search_rate, mid_search_reset
     - tt
     - standby, a rate change to N = 16 and a reset, each arriving 600
       cycles into the cold search, then lock at the requested ratio on the
       nearest bands
     - pass, lock after 1723 to 1725, 1507 to 1509 and 2108 to 2110 cycles

The reset test benches/logic/pll_ctrl_reset_tb.sv drives random register
traffic and core inputs from a fixed seed, asserts rst_n once from power-up
and once more in the middle of a cycle, and counts every output that is
unknown (x or z) at any change or clock edge from the first edge of reset
on.

The result column comes from ``python3 benches/logic/run_logic.py`` on
commit 5bef2a1, on the model, outside sign-off. It printed failures = 0,
cal_fail_flagged = 1 and unknown_outputs = 0, and the same three figures
at each of 0, 250 and 500 ps, in 665 s of CPU for the reset test and 84
case runs. Where a figure differs between the delays, the range is given.
The logic bench on c607f2e, with the weighted rule (``signoff sim
signoff/pll.toml logic``), printed the same three figures, in about 650 s of
one process, and so did the run on 9ac041d with case restart_write added,
in about 615 s. Every case passed at every delay in both, and the extracted
cases locked after 2106 to 2121 cycles. Their other counts were not
compared with the column case by case.
The sign-off run of ``.ci/run`` has not been made on this logic. Yosys
(``read_slang`` and ``synth -top pll_ctrl``) synthesised the RTL of commit
a861d85 to 2715 generic cells, of which 234 are flops, with no warning from
the SystemVerilog front end and no latch. The synthesis has not been
repeated on the calibration from vedge_lo, and the stock flow has not been
run.

Planted fault
-------------

tests/faults/search_direction_swapped.patch swaps the direction of the band
search in pll_ctrl_search, so a slow band keeps its trial bit and a fast or
close band clears it. The [[fault]] entry of signoff/pll.toml first expected it to
fail row logic_bench. On a copy of commit 7fd6dc1 with the patch applied,
``signoff sim signoff/pll.toml logic`` printed failures = 102,
cal_fail_flagged = 0 and unknown_outputs = 0, in 735 s of CPU. Every one of
the 20 cases failed, with 1 to 13 failed checks each, and each ended with
cal_fail set and the loop closed on band 0 or band 31. The cold starts chose
band 31 for N = 20 and N = 24, at -46.5 % and -55.4 % of the target at vcal.
The fault check takes about three times the CPU of the clean logic bench.

On a copy of commit a861d85 with the patch applied, ``run_logic.py
--clock-tree-ps 0`` failed all 25 cases at 0 ps with 30 failures (26 of the
testbench and 4 calibrations), in 156 s of CPU. The other two delays were
not run on the fault.

Once every case ran at three clock delays, the rerun of the whole logic
bench took 467 s of the fault stage of the CI run of ea7ac39. The
[[fault]] entry now runs a short own test instead,
``python3 benches/logic/run_logic.py --clock-tree-ps 0 cold_16 cold_20
cold_24``, which prints "all 3 cases passed" and exits 0 on a clean copy
(20 s of CPU) and prints "failed cases: cold_16 at 0 ps, cold_20 at 0 ps,
cold_24 at 0 ps" and exits 1 with the patch applied (9 s), in runs of the
working tree that became d16fe63. Row logic_bench is still judged on every case
at every delay in the sign-off run itself.
