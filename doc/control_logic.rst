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
tree would see it cleared. The flow constrains late as an input launched
at the rising edge (Stock flow). The standby and ratio pins and the
register port are taken to be synchronous to ref_clk.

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

Ports, registers and modes
--------------------------

The ports of pll_ctrl, its register map and its modes with their sequences
are given in the datasheet (Ports, Registers, Modes and sequences). The
sections below describe how the search, the calibration and the lock
detection work inside those modes.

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
would beat one at -2.3 % with the 2.7 ns latency fitted at slow. Each
band's error is therefore taken as its own phase threshold over the number
of comparisons before its first high sample, less half a comparison. The
thresholds use WAKE_LATENCY_PS = 1300 and RESET_PULSE_PS = 200 of
pll_ctrl_search, and a clock tree behind pll_ctrl shortens the effective
latency by its delay. The latency fitted on the extracted kit cells is 2.0
ns at tt, 2.7 ns at slow and 1.5 ns at fast (loop bench, 520f6fc), so
without a clock tree the constant is up to 1.4 ns short. That error moves
the choice only between bands whose errors lie within about 35 % of each
other.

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

The model bench's g at tt, slow, fast and at the slow-cold and fast-hot
crossings before and after the weighted sum, and g of a loop searched at
one temperature end and run at the other, are in the records (Gain
calibration across temperature). Across such a swap g moves by about two
times at fast, where the plan expected 1.37. The phase margin holds across
the swap by the loop equations, but the settling then lies outside the g of
0.9 to 1.4 that rows model_settling_low_gain and model_settling_high_gain
cover. This is a characteristic of the calibration and is not judged by a
row.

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
rows (the datasheet's electrical characteristics, rows nbias_settle and
nbias_settle_cold). At ss, 1.71 V and -40 C, 128 and 256 cycles left the
tail current 5 % low at the end of reset. The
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
       to 0.62 us). The test fits of tests/cases give the pump a
       leakage of 9 nA as a stress value, far above the 0.25 nA measured in
       standby at 125 C (Design failures, Pump leakage judged with idle at
       vdd). It moves vctrl by 0.2 V in 2^16 cycles, against the 30 mV that
       the count is set for, which slows standby_under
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

The figures of the logic bench are in the datasheet's electrical
characteristics, rows logic_bench, logic_cal_fail and logic_reset. Every
case is judged at every clock-tree delay, and a figure of the bench is the
worst over the delays. The synthesis of pll_ctrl is the stock flow's,
described below.

Gate-level reset test
~~~~~~~~~~~~~~~~~~~~~

The script then runs the RTL reset test, benches/logic/pll_ctrl_reset_tb.sv
unchanged, on the routed netlist 6_final.v, which holds the clock tree, the
hold buffers and the resized cells. Icarus reads it with primitives.v and
sky130_fd_sc_hd.v of the kit, with FUNCTIONAL defined and a UNIT_DELAY of
10 ps, and run_logic's parse of the reset test gives gate_reset_unknowns.
In these models only the flops carry UNIT_DELAY. The bench first looks
0.1 ns after rst_n falls, and the reset passes two flops on its way to an
output (the synchroniser, then the flop it clears), so a unit delay of 1 ns
leaves every output unknown at that look. The test therefore shows that
every output flop is reset and that no unknown reaches an output through
the netlist, which RTL simulation can hide, but not how long the reset
takes to arrive.

Results
~~~~~~~

The flow bench prints route_violations, setup_slack_slow_ns,
hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, derate_pct and
gate_reset_unknowns, judged by rows flow_route to flow_derate and
flow_gate_reset, whose figures are in the datasheet's electrical
characteristics. The flow takes about 11 minutes of CPU with two threads.
The flow's GDS is not checked by a DRC deck or by LVS here, and the timing
is the flow's own, not that of a sign-off configuration of kind block.

Planted fault
-------------

tests/faults/search_direction_swapped.patch swaps the direction of the band
search in pll_ctrl_search, so a slow band keeps its trial bit and a fast or
close band clears it. Every case of the logic bench fails under it, and the
cold starts end with cal_fail set on band 0 or band 31. The [[fault]] entry
of signoff/pll.toml runs a short own test, ``python3
benches/logic/run_logic.py --clock-tree-ps 0 cold_16 cold_20 cold_24``,
instead of the whole logic bench. On a clean copy it prints "all 3 cases
passed" and exits 0, and with the patch applied it prints "failed cases:
cold_16 at 0 ps, cold_20 at 0 ps, cold_24 at 0 ps" and exits 1 (runs of the
working tree that became d16fe63). Row logic_bench is still judged on every
case at every delay in the sign-off run itself.
