Design failures
===============

Each entry names a failure met while the first-cut blocks were designed,
with its cause and the fix taken. Every figure comes from a schematic
simulation at the corner named, made by the block's bench (`signoff sim
signoff/pll.toml BENCH --corner CORNER` for vco, pump, lockwin and loop) or
by its check deck (`benches/run_deck.sh benches/DECK.sp CORNER` for the
divider, amplifier and monitor).

Oscillator group
----------------

Band span of 9.5 % at tt
   The headers and footers of the first ring worked in triode, so the
   frequency followed the tail current only weakly. The stages are now
   starved through saturated lvt headers, and the band span is 28.9 % at tt.

No headroom in the V-I converter
   Regular pfets need about 0.95 V of gate drive, which pulled ptail down to
   0.24 V. The diodes and headers are pfet_01v8_lvt and the tuning input
   drains into a low-density summing diode.

Band overlap of 9.4 % at the slow corner
   A single resistor-degenerated input loses tuning current at high R, while
   the ring is least starved at ss and 125 C. The tuning current now comes
   from a differential pair whose tails are mirrored from nbias, so its share
   is set by device ratios. The pull-ups are minimum-length regular pfets and
   the bank switches were halved to cut the fixed load. The overlap is now
   20.8 % at slow.

Band 0 span of 10 % at the fast corner
   The rising edge of the regular pfet dominated at -40 C. Widening the
   pull-up to 36 um and narrowing the pull-down to 14 um balanced the edges.

clk_out edge of 100.3 ps at the slow corner
   The last buffer stage was too small for 200 fF. It is now 16/48 um with a
   5.5/14 um driver, which gives 82 ps.

Ring inverters at minimum length
   At twice the minimum length the ring could not reach the speed of band 0
   with the required span at the slow corner, so the inverters use the
   minimum length. The headers are at the lvt minimum of 0.35 um. The phase
   noise of this choice has not been estimated yet. The resized ring was
   tried again at 0.3 um in a short run of four points at ss, 1.71 V and
   -40 C with the ring wire load doubled: band 0 reached 0.70 GHz at vcal
   against the 1.2 GHz it needs, so the minimum length stays.

   Once the ring was drawn, two more attempts were made on the schematic
   ring with 37 fF on each node (the drawn ring's wiring) and the extracted
   banks, with pll_bias, pll_vtoi and pll_buffer of 4c8c5f8, band 0 and
   vctrl at vcal at ss, 1.71 V and -40 C with the passives high. They ran in
   a scratch deck kept outside the project, in which the V-I converter, the
   ring with its banks and the buffer each have their own supply. At the
   minimum length the same deck gives 1.258 GHz, and the extracted ring
   1.256 GHz.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Band 0 at vcal (GHz)
      * - 1, inverters at 0.3 um, estimated wire load doubled (above)
        - 0.70
      * - 2, inverters at 0.3 um, drawn wiring
        - 0.667
      * - 2, inverters at 0.22 um, drawn wiring
        - 0.876
      * - 3, inverters at 0.3 um, fixed current 1.8 times (fixed sinks
          245 um wide)
        - 0.745
      * - 3, inverters at 0.3 um and twice as wide
        - 0.445
      * - 3, both of the above
        - 0.518

   At 0.3 um the inverters' own drive and gate load set the speed, not the
   starving current, so 1.8 times the fixed current gave 12 % more and
   twice the width 33 % less. The ring's devices give 1.8, 2.1 and 1.7 ps
   of the jitter budget at tt, slow and fast (model bench, sign-off run of
   ec69b1e), so the length is not what limits jitter.

Bias current rising with temperature
   The beta multiplier gave 7.34, 8.64 and 10.33 uA at -40, 27 and 125 C on
   the ss models, because the poly resistor's +0.5e-3 per kelvin does not
   cancel the fall of mobility. An n-diffusion resistor (+1.4e-3 per kelvin)
   cut the rise to 14 %, still a spread of 6.7 % about the mean. A
   threshold-referenced core in weak inversion, whose current falls with
   temperature, was added in an equal share (its share is now 28 %, see
   below). A DC sweep of temperature in the bias
   bench gives a worst deviation from the mean of 3.6 % (tt), 3.7 % (slow)
   and 3.9 % (fast).

Bias not flat at the passives crossings
   At ff, 1.89 V with resistors and capacitors high the nbias current fell
   with temperature and deviated 5.22 % from its mean, and at ss, 1.71 V
   with them low it deviated 6.49 %, low at -40 C (make crossing-passives
   BENCH=bias on 58fd0db, schematic). Two causes were found in start-ups of
   pll_bias alone at -40 to 125 C. At ss, 1.71 V and -40 C the threshold
   core's regular pmos diode needed about 1.3 V of gate drive, which with
   the sense device's gate voltage above it left the follower in triode.
   vt_drain sat at the supply, and the core's current sagged at -40 C
   where it should peak. At the other corners the beta multiplier rose 15 %
   while the threshold core fell 36 %, so equal shares tilted with any
   change of the resistors. The threshold core's three pmos are now lvt,
   and the output units give shares of 72 and 28 % at tt. The worst
   deviation is now 2.57 % at fast_passives_high and 2.02 % at
   slow_passives_low (same target on 4c8c5f8), and 1.27, 1.10 and 1.40 %
   at tt, slow and fast. The level at tt and 27 C is unchanged (10.329 and
   10.330 uA), but the corners' own ends moved with the flatter curve:
   +2.2 % at slow and 125 C, -1.2 % at fast and -40 C, and +4.6 % at ss,
   1.71 V and -40 C with the passives high. The vco bench at slow and at
   fast on 4c8c5f8 (extracted ring, 406 and 544 s of CPU) meets every row.
   Band 0 at vcal went from 1.290 to 1.300 GHz at slow, from 1.231 to
   1.256 GHz at slow and -40 C, and from 1.930 to 1.919 GHz at fast,
   against the sign-off run of 1fcaf85. The pump bench at slow and fast
   (4c8c5f8, 1596 s of CPU) meets every row, but at fast the slower ring
   moved the preset band from 10 at 0.976 V to 9 at 0.919 V, and the down
   slope there is 95.48 % against 96.89 % with the earlier bias (same bench
   on 58fd0db, no samples, 205 s of CPU), with the pump current unchanged
   at 107.1 uA, so the change comes with the lower lock voltage. The down
   slope's margin at fast is now under half a point. At slow the slopes are
   102.0 and 103.4 %. The lockwin bench at slow and fast (4c8c5f8, 182 s
   of CPU) gives the same windows as before to the printed digits. The
   drift bench at slow and fast (4c8c5f8, extracted ring, 576 s of CPU)
   gives drift_after_run of 0.0074 and 0.0009 % and drift_phase of 0.030
   and 0.022 ns. The loop and model benches were not run again with this
   bias.

Threshold-referenced core held by its start-up
   The start-up device was released by vt_gate, which sits near the
   threshold, so it stayed on and the core ran at 33 uA through the follower
   in triode. The release now senses vt_drain, which stands near 1.3 V once
   the core runs.

Threshold-referenced core ringing
   A 20 us transient of pll_bias alone at tt showed vt_gate swinging between
   0.31 and 0.55 V, and the bias bench saw the diode current move by 40 %.
   0.2 pF on vt_drain stops it at tt. 0.8 pF of MIM is fitted, and the same
   run holds still at tt, slow, fast and the slow-cold crossing.
   With the lvt pmos of 4c8c5f8 0.8 pF no longer held, and 1.6 pF is now
   fitted (Bias fit stopped at ff, 1.89 V, 125 C).

Wrong DC solution in the V-I converter
   At ss, 1.71 V and -40 C the operating point put sb at 79 V and psum
   below ground, and a short run of the oscillator group saw the frequency
   fall as vctrl rose. The xhigh_po model's voltage coefficient turns its
   resistance negative at large voltages, which admits such a solution. With
   the larger ring the half-supply divider also stopped the fast corner's
   operating point on a singular matrix at vref. The pair's degeneration and
   the divider are now res_high_po, whose model has no voltage term.

A false point in the bias's temperature sweep
   The bias bench took the nbias current over temperature from a dc sweep.
   At the fast corner every point of it needed gmin or source stepping, and
   in the sign-off run of 08a8028 the point at -20 C came out at 8.65 uA
   between 11.27 and 11.25 uA, so bias_flat read 20.8 %. The same deck run
   again gave no such point. The bench now starts the bias from a supply
   ramp at eight temperatures and takes each settled current, as a part
   would start, and gives 3.5, 3.3 and 3.8 % at tt, slow and fast.

Operating point of the core at the fast corner
   With the re-sized oscillator group the whole core's operating point at
   the fast corner failed both gmin steppings, and source stepping stopped
   on a singular matrix at the pump's half-supply divider and then at the
   amplifier's sink gate, both xhigh_po resistors. ngspice then fell back
   to a transient operating point, which drops the .ic of the filter, so
   the loop bench's core run started with vctrl at 0.185 V in place of
   0.950 V and failed its preset check (signoff sim signoff/pll.toml loop
   --corner fast, on 9c2750e). The pump's divider, the amplifier's sink
   gate resistor and the 1.6 Mohm nbias filter resistor are now
   res_high_po of the same resistance, and source stepping then completed
   on the same deck without the warning. In the sign-off run of 08a8028 the
   core's first run at fast still fell back to a transient operating point,
   so the loop bench now treats such a start like a singular matrix and
   tries the next start a fraction of a mV away.

Long tail references compressed the span
   Tail references of 8 um2 (L of 2 um) against ring devices of 0.25 and
   0.35 um let the ring's current grow less than the reference's, and band
   0 spanned 20 % at tt and fast. The references keep the ring devices'
   lengths, and the 8 um2 gates are the nbias mirrors of pll_vtoi.

Bias too slow for the reset count
   With 14 pF of filter capacitance on nbias during bias start, the bias
   slews for 1.5 us at tt and about 3 us at ss and -40 C. With bias_start
   high for 128 cycles the tail current was still 5 % low at the end of a
   256-cycle reset at the slow-cold crossing. bias_start is now high for the
   first 256 reference cycles of a 384-cycle reset.

Trap ringing in the bias bench
   The nbias diode current alternated by 0.4 % from one time step to the
   next over the last 10 us of the start-up run, so the final-value check
   failed. The bias bench's transients use gear integration.

Band 0 span of 19 % at the slow corner
   Sized for band 0 at the slow-cold crossing with the wire load doubled,
   the ring ran band 0 at 1.69 GHz at vcal at ss and 125 C, where it barely
   followed its current (19.1 %, row limit 22 %). The ring runs faster hot
   than cold once the bias is flat. The tuning tails were widened so that
   the tuning share reaches 40 % at the top of the window, the pair's
   degeneration was cut to 7.6 kohm so that it steers fully inside the
   window, and the inverters were widened to 2.5 times their first size.
   The slow corner's smallest span is now 24.8 %.

Oscillator speeding up after run
   At a fixed vctrl the oscillator group sped up for microseconds after
   run, by 1.8 MHz at tt over 2 us and roughly logarithmically in time. The
   off bank plates had no DC path but their switches, so the operating point
   with the ring stopped left them at 0 V. On the two nodes that the stopped
   ring holds high the swing then drove them to -0.48 V, where the switch
   clamped them, and leakage brought them back far more slowly than a
   relock. Each off plate is now tied to its own ring node by a minimum pfet
   gated by the band bit. The drift bench gives drift_after_run of 0.0056 %
   at tt and 0.0013 % at slow on f2daaab, against 0.090 % and 0.19 % with
   the plates floating (limit 0.05 %).

Random jitter of 22 to 31 ps
   The jitter budget gave 25.1, 30.9 and 22.3 ps at tt, slow and fast
   (limit 12 ps). The ring's whole current passed through tail references
   of 0.5 to 1.4 um2 after the fixed-plus-tuning sum, and their flicker
   noise reached every stage at full weight. Three attempts were made,
   each estimated by the jitter budget (`python3 -m pllbench.jitter`, or
   the model bench for the last) on the schematic.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt (ps)
        - slow (ps)
        - fast (ps)
      * - 1, nbias low-passed near 7 kHz (make jitter on f1ac3e4), before and
          after
        - 101.1 to 24.9
        - 99.9 to 30.8
        - 86.1 to 22.3
      * - 2, split tail with RC-filtered fixed lines (718bd81, fast on
          fd47d68)
        - 7.80
        - 9.14
        - 7.16
      * - 3, tuning diodes and fingers at twice the length and two
          fingers, pair and sum at twice the current (40d4de3)
        - 4.94
        - not run
        - not run
      * - 3 as landed, fixed lines held by their own diodes (see below),
          model bench of the sign-off run of ec14384
        - 7.36
        - 7.10
        - 7.06

   Attempt 2 counted the fixed lines' devices through the ring nodes only,
   because the budget's gate-line sources still covered ntail and ptail.
   In attempt 3 xndiode and xpref still carried most of the V-I
   converter's share, and the fixed footers about 0.9 ps each. As landed,
   the fixed lines' noise is no longer filtered, and xnfix_diode (3.9 ps at
   tt, 4.6 ps at fast) stands beside xndiode (3.9 ps) and xpref (2.3 ps) as
   the largest source. The row is met at every corner, and the 3 ps goal is
   not.

Filtered fixed lines drifting after run
   With the fixed lines behind 1.6 Mohm and 14 pF and bypassed for about 8
   reference cycles after run, nfix stood 0.31 mV high and pfix 0.35 to
   0.57 mV low 1 us after run at tt and at the slow-cold crossing, and
   both kept moving after the bypass opened (+30 and -350 uV/us at tt).
   An nmos bypass was below threshold at mid-supply (0.77 to 8.6 Mohm), and
   low-threshold transmission gates of 4 um still left a time constant
   near the hold time. The drift after the bypass comes from the device
   models. A footer of 28.6 um with its drain switched at 1.2 GHz puts
   about 0.5 aC a cycle on its gate, so a ring's headers push about 5 nA
   into pfix and its footers 0.4 to 1.6 nA into nfix, and a filtered line
   settles up to 8 mV away over 22 us. The fixed lines now carry no
   filter. Each is held by its own two-finger diode, so a kick decays in
   nanoseconds and the pumped charge moves it by microvolts. The flicker
   noise the filter removed is kept low by area instead: the fixed footers
   and their diode run at 0.5 um, and the diodes' sinks are 500 um2 devices
   on the filtered nbias. The drift figures are in the README's results
   table.

First periods after run fast with 1 um footers
   With the fixed footers at 1 um (a8474ee) the first ten periods after
   run ran up to 2.4 % fast at the fast corner, and drift_phase was 0.12 ns
   there (limit 0.1 ns), 0.07 ns of it in the first 200 ns. The stopped ring
   leaves its footer drains at 0 V and its header drains at vdd, and the
   1 um footers had doubled the drain capacitance that this charge sits
   on. At 0.5 um the same bench gave 0.066 ns at fast, 0.022 ns of it in
   the first 200 ns. The fixed current was then raised 25 % to centre the
   bands again.

Half-supply reference too slow for bias_start
   The 40 pF added on vref settled through the 65 kohm of its divider with
   a time constant near 2.5 us, so the tuning current was still 3.4 % low
   when bias_start fell and nbias_settle was 1.13 % at tt and 1.49 % at
   slow (limit 1 %). The divider is now 30 kohm a side. With the larger
   sink and tail gates on nbias_filtered, two of its five filter caps were
   removed to keep about 14 pF, and nbias_settle_cold is 0.19 % at ss and
   -40 C.

Drawn ring slower than its estimate at slow -40 C
   The drawn ring carries 37 fF of wiring on each node against the 20 to
   26 fF that the schematic estimated, and each bank adds 31 fF of node
   wiring and the vss load of its off plates through their ties. On the
   extracted cells band 0 at vcal fell to 0.74 of the schematic without wire
   load, and at ss, 1.71 V, -40 C it gave 1.188 GHz against the 1.2 GHz of
   band_top_at_vcal_cold (vco bench, extracted, fixed sinks at W = 125 um).
   Both fixed sinks of pll_vtoi were widened to W = 136 um, which raises the
   fixed share of the ring current by 9 %, and band 0 at vcal is now
   1.231 GHz there (ring layout document, "Re-centring").

Bank ratio of the drawn ring at slow_passives_low
   The vco bench at ss, 1.71 V and 125 C with resistors and capacitors low
   gives a bank ratio at vcal of 2.64 on the extracted ring and banks
   (make crossing-passives BENCH=vco on 4c8c5f8, and 2.641 on 58fd0db with
   the earlier bias), against 2.9. The schematic with estimated wire loads
   gave 3.07 there (ec14384). The drawn wiring adds fixed capacitance on
   each node that the MIM's low corner does not scale, so the low corner
   cuts the ratio further than on the schematic. Every other vco row is met
   at both passives crossings. On 359c3eb the same crossing gives 2.636,
   with band 0 at 1.447 GHz and band 31 at 0.549 GHz at vcal, so the bands
   at vcal still bracket 0.8 to 1.2 GHz there and every ratio keeps a band
   near vcal.

   Three changes of the bank were tried on scratch copies of 359c3eb. Each
   edits the devices of the extracted bank netlist and of the schematic
   bank alike and keeps the drawn wiring of the ring and banks. An enlarged
   plate has its extracted capacitance to the node and to vss scaled with
   its area. Each copy ran the vco bench at slow_passives_low (make
   crossing-passives BENCH=vco CROSSING=slow_passives_low) and at the
   slow-cold crossing (signoff sim signoff/pll.toml vco --corner slow --at
   temp=-40 --samples 0). The first row is the project's bank on 359c3eb.

   .. list-table::
      :header-rows: 1

      * - Bank
        - Ratio at slow_passives_low
        - Band 0 at vcal, slow_passives_low (GHz)
        - Ratio at slow-cold
        - Band 0 at vcal, slow-cold (GHz)
      * - as drawn
        - 2.636
        - 1.447
        - 3.225
        - 1.256
      * - 1, every MIM at 1.25 times its area, switches as drawn
        - 3.018
        - 1.420
        - 3.731
        - 1.233
      * - 2, top bit at 20 units (12.63 by 12.63 um) with its switch
          at W = 14.28 um
        - 2.839
        - 1.422
        - 3.475
        - 1.235
      * - 3, every switch at 0.6 of its width (0.64 to 6.85 um)
        - 2.567
        - 1.486
        - 3.225
        - 1.289

   Attempt 2 falls short and raises the largest step between adjacent
   bands at vcal from 5.5 to 17 %. Attempt 3 speeds up both ends, because
   the narrower switches cut the off plates' load on band 0 while their
   resistance hides part of the on capacitance of band 31. Attempt 1 meets the ratio at
   slow_passives_low and every vco row at the slow-cold crossing, with
   2.7 % of margin on band_top_at_vcal_cold. It is the redraw for a later
   change: MIMs of 3.05 by 3.05, 3.05 by 6.23, 6.23 by 6.23, 6.23 by 12.63
   and 12.63 by 12.63 um (unit about 20.4 fF) with the switches and ties as
   drawn. On the same copy the vco bench meets every row at tt (signoff sim
   signoff/pll.toml vco --corner tt --samples 0, ratio 3.59 and band 0 at
   vcal 1.526 GHz) and at fast_passives_high (ratio 4.42, band 0 at vcal
   1.627 GHz). It was not drawn or extracted, and it was not run at slow,
   fast or fast_hot, so the bank stays as drawn for now.

Oscillator group over its power budget
   The oscillator group draws 7.93 mW at 1.19 GHz at tt (vco bench,
   extracted ring, sign-off run of ec69b1e) against 4.8 mW for the ring and
   the V-I converter plus 1.5 mW for the buffer. The scratch deck of the
   ring length attempts (Ring inverters at minimum length), at tt with band
   5 and vctrl at vcal, gives 7.93 mW at 1.191 GHz on 4c8c5f8, of which the
   V-I converter takes 2.44 mW, the ring with its banks 3.94 mW and the
   buffer 1.55 mW. Of the converter's 1.36 mA, 0.81 mA feeds the fixed lines
   (0.27 mA for pfix, twice that for nfix through its mirror), 0.37 mA the
   tuning diodes, 0.15 mA the pair and 0.03 mA the half-supply divider.
   Three attempts were made on the schematic V-I converter and buffer with
   the extracted ring and banks.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Power at tt (mW)
        - Frequency (GHz)
      * - 1, the buffer's last stage at 14/42 um in place of 16/48 um
          (clk_out edge 73.7 ps at tt and 87.9 ps at slow)
        - 7.88
        - 1.191
      * - 2, every line's diode at one finger, the fixed sinks at half
          their W/L with the same gate area, xcopy at half width
        - 7.02
        - 1.215
      * - 3, attempt 2 with the pair's tails halved and its degeneration
          doubled, and attempt 1
        - 6.85
        - 1.216
      * - 3 on the vco bench at tt (signoff sim signoff/pll.toml vco
          --corner tt on a copy of 2cc6a04 with the changes, 435 s of CPU)
        - 6.84
        - 1.215

   Attempts 1 and 2 come from the scratch deck. Attempt 3 met every vco row
   at tt, but none reaches 6.3 mW, so none was kept. The ring alone draws
   3.94 mW, the current that holds band 0 above 1.2 GHz at vcal at the
   slow-cold crossing on the drawn loads, which leaves 0.86 mW of the
   4.8 mW for the V-I converter against 1.28 mW with every reference at one
   finger of the ring's devices.

Timing blocks
-------------

Detector reset pulse too long
   The up and dn pulses were set by the flop's slow reset-to-output path
   through a weak pull-up, 347 to 484 ps. up and dn are now gated by the
   delayed reset, which gives 210 ps at tt, 270 ps at slow and 177 ps at fast.

Detector reset pulse too long at the slow-cold crossing
   The kit-cell reset path gave 169.4 / 180.7 ps (narrower / wider) at fast
   and 306.9 / 325.5 ps at the slow-cold crossing (ss, 1.71 V, -40 C). Two
   causes were found. The lock window's inv_1 on ref made the ref pin 8 ps
   (fast) to 12 ps (slow-cold) later than fb, which widened the dn pulse by
   as much. And the kit cells' hvt pull-ups, the nor2_1 above all, slow down
   1.7 to 1.8 times from fast to slow-cold. The attempts below were run on a
   copy of the pfd bench's deck with internal nodes written, outside the
   project, and give the pulses at fast and slow-cold.

   1. An inv_1 load on fb, matching the window's tap on ref: 175.0 / 176.3
      and 313.4 / 315.4 ps. The pulses now agree within 2 ps, and the spread
      is 1.80.
   2. The nor2_1 replaced by a standard-vt NOR (series pull-ups 1.3 um) with
      standard-vt taps: 125.4 / 127.0 and 207.3 / 209.7 ps, a spread of 1.67
      but too short.
   3. Two minimum standard-vt inverters after the NOR: 156.4 / 157.7 and
      263.5 / 265.5 ps, and 164.7 / 166.0 and 272.3 / 274.2 ps with the
      first at L = 0.2 um. Kit taps in place of the standard-vt ones changed
      neither by more than 2 ps, so the kit taps were kept.
   4. The same with drain and source areas given: 168.2 / 169.4 and 288.6 /
      290.6 ps. The falling edges, driven by the slow edges of the flop and
      the NOR, spread 2 times or more.
   5. A strong pull-down (0.84 um) and a minimum pull-up in the first delay
      inverter: 156.7 / 158.0 and 264.3 / 266.3 ps. With the NOR's pull-ups
      at 1.0 um this gives 164.9 / 166.2 and 277.9 / 279.8 ps, which was
      kept.

   Two more changes did worse. NOR pull-ups of 0.55 um without the delay
   pair gave 183.3 / 184.6 and 349.6 / 351.4 ps, because their slow edge
   drives the kit nor2_2. L = 0.2 um in the second inverter's pull-up gave
   174.2 / 175.5 and 302.9 / 304.8 ps. The pfd bench on 16de9af (``signoff
   sim signoff/pll.toml pfd --corner tt,slow,fast -j 2``, schematic) gives
   162.2 / 163.5 ps at fast, 255.6 / 257.2 ps at slow and 278.4 / 280.3 ps
   at the slow-cold crossing, and the lock window bench keeps 0.421 / 0.451
   ns at fast.

Detector reset pulse on the extracted kit cells
   When the benches moved to kit cells extracted from the kit's layouts
   (f2d73d2), the reset pulses (narrower / wider) grew from 200.6 / 202.0 to
   237.9 / 238.8 ps at tt, from 255.6 / 257.1 to 306.4 / 307.4 ps at slow,
   from 278.5 / 280.4 to 329.5 / 330.5 ps at the slow-cold crossing and from
   162.2 / 163.5 to 190.1 / 190.9 ps at fast, so the four reset rows were
   missed at slow and at the slow-cold crossing. The lock window bench read
   235.7 / 241.8 ps at tt.

   The stage delays were taken from a copy of the pfd bench's deck with
   internal nodes written, outside the project, whose pulses equal the
   bench's, once with the extracted cells and once with the kit's plain
   netlist. The kit cells' own edges took most of the growth. At fast and at
   the slow-cold crossing the fall of the taps rose from 18 to 24 ps and from
   40 to 53 ps, the fall of xrst from 35 to 45 ps and from 57 to 75 ps, and
   the output gating added 6 and 10 ps. The standard-vt stages grew by 6 and
   10 ps in all. The attempts below were run on the same copy and give the
   pulses at fast and at the slow-cold crossing.

   1. NOR pull-ups of 1.3 um: 183.3 / 184.2 and 316.8 / 317.7 ps.
   2. Second delay pull-up of 1.26 um: 177.5 / 178.4 and 302.9 / 303.9 ps.
   3. First delay pull-down of 1.26 um: 192.7 / 193.5 and 334.6 / 335.6 ps,
      longer, because the larger gate loads the NOR's output.
   4. Second delay pull-up of 1.68 um: 170.1 / 170.9 and 291.8 / 292.9 ps,
      and of 2.1 um: 166.5 / 167.4 and 286.4 / 287.5 ps.
   5. NOR pull-ups of 1.5 um with a second delay pull-up of 1.26 um: 168.0 /
      168.8 and 284.0 / 285.1 ps.
   6. NOR pull-ups of 1.3 um with a second delay pull-up of 1.68 um: 162.8 /
      163.7 and 277.6 / 278.6 ps, a spread of 1.71. Its neighbours, 1.2 um
      with 1.68 um and 1.3 um with 1.47 um, gave 164.6 / 165.6 and 281.1 /
      282.1 ps, and 165.9 / 166.8 and 282.9 / 283.9 ps.

   The sixth was kept, because its margins to 150 and 300 ps are nearly equal
   in ratio. The wider second pull-up sharpens the input edge of xrst, the
   longest stage. On the kit's plain netlist these sizes would give 138.2 /
   139.7 ps at fast, so they hold only with the extracted kit cells. The pfd
   bench on 03305b6 (``signoff sim signoff/pll.toml pfd --corner
   tt,slow,fast -j 2``, schematic) gives 205.8 / 206.7 ps at tt, 267.1 /
   268.2 ps at slow, 277.6 / 278.6 ps at the slow-cold crossing and 162.8 /
   163.7 ps at fast. With ``--corner fast --at vdd=1.71 --at temp=125`` the
   fast-hot crossing (ff, 1.71 V, 125 C) gives 201.5 / 202.5 ps. The pump
   bench at tt on the same sizes (``signoff sim signoff/pll.toml pump --corner
   tt -j 2``) gives slopes of 100.79 % up and 103.27 % down, a worst
   static_error_mismatch of 33.19 ps and a reference_spur of -76.49 dBc.

late returning after its clear
   A 140 ps clear pulse did not reset the master latch of the window flop.
   The clear is now about 300 ps long, and the flop's clock is delayed by one
   long-channel stage so that it always arrives after the clear ends.

late stuck high on the extracted kit cells
   Once the benches simulated the kit cells from their extracted layouts
   (make cells), late stayed high after the first late comparison at tt,
   slow and fast, so the loop could never declare lock. Between comparisons
   the flag flop's clock is high, and its reset must then pull the master
   latch up through two series hvt devices. The window's clear was 258 ps
   at tt, 337 ps at slow, 195 ps at fast and 323 ps at the slow-cold
   crossing, and the flop needs 319, 458, 253 and 490 ps there (make
   lockwin-clear-check, which sweeps the clear of a copy of the flop in 25
   ps steps up to 600 ps). On the kit's plain netlist the same flop had cleared with 150
   to 200 ps at tt. Holding the flop's clock low during the clear was tried
   in a scratch deck outside the project and left, because the slave latch
   alone then still needs 175 to 250 ps at tt and over 250 ps at slow.

   The clear now runs through four long-channel stages instead of two. It
   is 590 ps at tt, 795 ps at slow, 435 ps at fast, 726 ps at the slow-cold
   crossing and 609 ps at the fast-hot crossing, 1.85, 1.74, 1.72, 1.48 and
   2.28 times the flop's need (make lockwin-clear-check). A comparison that
   the reference edge closes still clocks the flop 140 ps (fast-hot) to 444
   ps (slow-cold) after the clear ends, and in the scratch deck the flop kept
   a verdict clocked up to 200 ps before the clear ended. The clock and
   window chains are unchanged, so the window moved only with the cell
   views.

Lock window too wide
   Six delay stages gave 0.93 to 0.96 ns at tt. Four stages give 0.62 ns,
   near the middle of the 0.4 to 1.0 ns range.

Skew from the reference pin
   The window's clear inverter and the logic's flops loaded ref, which slowed
   its edge to 100 ps and gave 20 ps of up/dn skew. A small inverter now
   isolates the window's ref input.

Johnson counter and the first-edge rule
   With fb taken from one stage, the first fb edge can come after half a
   count. The counter now resets to all ones, and a kit flop set on the tap's
   first fall holds fb low until the full count. The counter steps on the
   falling edge of q, because q rises on odd input edges and N is even.

Divider runaway case at a fixed 3.5 GHz
   The divider deck ran its runaway chain at 3.5 GHz at every corner, a
   frequency set for the fast corner. On ss transistors the divider gave no
   fb edge there, and the deck failed at slow, slow_cold and
   slow_passives_low, although the ring reaches only 1.41 to 1.59 GHz at
   those corners with vctrl at vdd. The chains now run at the ring's
   measured top at each corner (make ring-top) and at 1.6 times that, and
   the deck passes at slow, fast, slow_cold and slow_passives_low on
   b86e238.

Divide-by-2 reset
   Forcing only the output let the stage toggle as soon as run rose while the
   clock was high. The reset now holds the precharge node low.

Kit delay cell
   sky130_fd_sc_hd__dlygate4sd3_1 stops the simulation at ss with a model
   parameter error, so the delays are built from long-channel inverters.

Detector pulse end depended on its history
   The minimum-size output gate was still settling on the later side when
   the reset edge came, so that side's pulse ended early, and the old reset
   gate switched only on the second edge. The pulse width then grew at 113 %
   of the offset on the up side at the slow corner, and the pump's up slope
   read 111.8 %. Each flop now drives its own inverter ahead of the NAND reset,
   and the output gates are nand2_2. The width slope is 101.0 % up and
   100.5 % down at slow, and the pump's up slope 101.5 %.

Unequal loads from the lock window
   The xor2's two inputs loaded up and dn differently and ref carried two
   gate loads. Each of up, dn and ref now enters the window through its own
   inv_1.

Lock window judged against its own bisection
   The lockwin_judged row could not fail. The bench stopped unless 0.3 ns
   gave late low and 1.5 ns gave late high, and it judged 0.9 ns against
   the window that it had bisected itself. Every comparison is now judged
   against the specification's 1 ns lock limit and the 0.4 ns floor of the
   window rows, and within one sign late must not be set for an error
   smaller than one judged in lock. A window that the fixed cases do not
   bracket in order is left out and fails the bench, while the misjudged
   count is still printed. Cases at 0.35 and 1.1 ns were added, and the
   bisection starts from the tightest fixed bracket. The window then reads
   0.567 / 0.610 ns at tt, 0.810 / 0.865 ns at slow and 0.416 / 0.452 ns at
   fast (fb leading / lagging), with no case misjudged, in runs of the
   lockwin bench on 7cf9473.

Reset pulse judged on its mean
   pfd_reset took the mean of the up and dn pulses, so pulses of 140 and
   260 ps would have passed as 200 ps. The narrower pulse is now bounded in
   pfd_reset and the wider in pfd_reset_wide, each to 150 to 300 ps. They
   read 210.1 / 218.1 ps at tt, 267.5 / 279.6 ps at slow and 170.9 / 177.1 ps
   at fast in the same runs.

Detector loaded by capacitors in the window bench
   The lock window bench loaded up, upb, dn and dnb with 10 fF capacitors
   where the pump, whose inputs are now kit inv_2 drivers, should be. The
   bench now carries the pump group (bias, pump, amplifier and filter) and
   30 um of estimated wire on each line. The pulses moved by 1 to 2 ps and
   the window not at all, while the bench's CPU time at tt rose from 203 to
   345 s.

Pump
----

Up/down mismatch of 7 to 12 % at the window edges
   The sink current rose about 3 % across the window. The sink is now
   4 um long and the source 2 um, with the reference widths trimmed.

Pump gain of 105 % at tt
   The detector's slow edges left both steering paths of one side open, and
   the charge parked on the source node was shared in proportion to the pulse
   width. Local kit inverters now drive the steering switches.

Down slope at its limit at the slow corner
   The sign-off run of 981241f read the down slope at 104.95 % at slow
   (limit 105), and the same bench run outside signoff, with the kit cells
   from the kit's netlist alone, read 104.83 %: the margin lay inside the
   bench's numerical spread. A CI run of 793e63c on another machine then
   failed its spec group, and the kept tail of its log does not name the
   row. Of the excess, about 1 point is the sink's DC surplus at slow (+1.1
   % at vcal at code 8, from a DC run of the earlier pump outside the
   project's decks, with idle held at vdd/2) and the rest the sink node's
   slow recovery after each switching gap. In runs of the pump bench
   outside signoff, doubling every steering switch gave 106.6 / 107.0 % at
   slow and doubling only the main switches 104.0 / 104.5 %, so wider
   switches alone do not help: their own injected charge grows. The sink
   steering nmos are now 4 um and the complementary devices half their
   width, and the sign-off run of 401790c reads 101.2 / 104.0 % at slow,
   99.0 / 99.9 % at tt and 98.5 / 97.2 % at fast (up / down).

Down slope of 105.08 % at the slow corner
   With the split-tail oscillator the slow corner's preset band moved to
   band 5 at code 6 and 0.890 V, and the sign-off run of c313eca read the
   down slope at 105.08 % there (limit 105), against 103.08 % at tt and
   98.09 % at fast. The sink reference xnref is now 1.5 % wider than the
   width that matches up and down at vcal, which moves every down slope by
   about 1.5 points. The pump bench (without mismatch samples) then read
   101.5 % at tt, 103.4 % at slow and 96.7 % at fast.

Up/down mismatch of 2 to 6.5 % at every code
   make cp-match-check on 58fd0db gave 6.53 / 2.79 / 2.85 % at codes 1, 8
   and 15 at tt, against 2 %, and a DC sweep of all fifteen codes at vcal
   +/- 0.2 V (a deck outside the project, same sources as cp_match) gave
   2.6 to 6.5 % at tt, with every odd code worse than its even neighbours.
   Two causes were found in the operating points. The bits were single
   devices of 10 to 80 um (sinks) and 20 to 160 um (sources) with switches
   of 0.5 to 8 um, and these widths fall in different bins of the kit's
   models, so bit 0's sink ran about 3 % weak against the others. The sink
   reference was also 1.5 % over the match, which put codes 6 to 15 near
   -2.2 % at vcal before the window added its 0.7 %. Every bit is now built
   from equal units (a 20/2 um source, a 10/4 um sink, a 2 um pmos and a
   1.25 um nmos switch per 12.5 uA), and the references are two units each.
   The switches are also wider, which halves their drop. Two trims of the
   sink reference were tried in the same sweep:

   .. list-table::
      :header-rows: 1

      * - Sink reference half
        - tt, worst code (%)
        - slow, worst code (%)
        - fast, worst code (%)
      * - 10.685 um, the old 1.5 % over the match
        - 3.13 (code 1)
        - not run
        - not run
      * - 10.58 um
        - 2.16 (code 1)
        - 2.39 (code 1)
        - 2.00 (code 1)
      * - 10.53 um, as landed
        - 1.69 (code 1)
        - 1.92 (code 1)
        - 1.53 (code 1)

   Codes 2 to 15, which the gain calibration can choose, stay at or under
   1.79 % at the three corners. make cp-match-check on 89e3feb gives
   1.69 / 1.43 / 1.31 % (tt), 1.92 / 1.54 / 1.42 % (slow) and
   1.53 / 1.30 / 1.16 % (fast) at codes 1, 8 and 15. The down current sits
   0.7 % under the up current at vcal at tt, against 2.2 % before, so every
   down slope rises by about 1.5 points. The pump bench (signoff sim
   signoff/pll.toml pump --samples 0 on 89e3feb) reads 99.9 / 101.4 % at
   tt, 102.6 / 103.0 % at slow and 99.1 / 98.9 % at fast (up / down), with
   spurs of -74.7, -82.5 and -89.7 dBc. With its eight mismatch samples at
   tt (signoff sim signoff/pll.toml pump --corner tt -j 2 on 89e3feb) the
   static error is at most 22.2 ps.

Amplifier and monitor
---------------------

Input pair out of the window
   pfet_01v8 needs about 1.15 V of gate drive in these models, so a pmos pair
   could not reach the top of the window. The pair, current sources, cascodes
   and switches use pfet_01v8_lvt.

Output device pushed the cascode into triode
   An lvt output pmos put the first stage's output at 1.36 V and the offset
   at 2.7 mV. A regular-threshold output device centres that node and the
   offset falls to 0.45 mV.

Output device in weak inversion at the fast-hot crossing
   At ff, 1.71 V and 125 C the amplifier held idle 16.4 mV above vctrl at
   0.45 V and 4.4 mV above it at 0.9 V, and the preset ended 7.2 mV off the
   low tap (cp_amp deck at fast_hot on 58fd0db). The output pmos (W = 40 um,
   L = 0.15 um) carried its 83 uA in weak inversion with 0.36 V of gate
   drive there, so o1 stood at 1.35 V. The output-side pmos cascode leaves
   saturation above about 1.03 V, and the operating point showed xc2 with
   0.09 V across it against a vdsat of 0.40 V. xs2 then ran at 0.27 V
   against 0.42 V on xs1 and carried 3.1 uA less, which the input pairs'
   0.23 mS turned into most of the offset, and the DC loop gain fell to
   44 dB against 73 dB at tt. The short pmos loses threshold with heat, so
   the offset grew with temperature. The output pmos is now W = 20 um,
   L = 0.25 um, in moderate inversion. o1 then lies between 0.49 V (ss,
   -40 C) and 0.87 V (ff, 125 C), inside both cascodes over the window, and
   the unity-gain loop's phase margin at 0.9 V at the slow-cold crossing
   rose from 49.8 to 57.0 degrees (AC runs outside the project's decks).
   make cp-amp-check on b2a0589 gives 0.76 mV at fast_hot and 0.015 mV at
   tt, and every preset step ends within 5 mV of its tap (0.61 mV on the low
   tap at fast_hot). The pump bench (signoff sim signoff/pll.toml pump
   --samples 0 on b2a0589) reads 99.4 / 99.8 % at tt, 102.3 / 102.7 % at
   slow and 99.0 / 96.9 % at fast (up / down).

Preset boost leg
   A 400 uA sink switched on nbias gave an 80 mV bump on idle when preset
   fell and disturbed the shared nbias. It was replaced by a class-AB sink
   whose gate is driven from the first stage through 1 pF.

Monitor latch
   With regular-threshold latch pmos the regeneration started late, and the
   NAND latch tripped while both sides were still falling (-31 mV offset).
   The latch pmos are lvt.

Monitor kickback
   10 to 13 fC per clock edge put 6 to 9 mV on vctrl. A static preamp ahead
   of the StrongARM cuts the charge to about 0.1 fC.

Pump slope above 100 % from switching gaps
   At the slow corner each steering switch drops about 0.27 V, so the source
   and sink nodes settle through about 3.4 kohm with a 400 ps time constant.
   The charge kicked at each switching gap reaches out only partly within a
   250 to 450 ps pulse, which adds 2 to 4 points to the slope. Gating the
   switch drivers with en through nand2 and nor2 widened the gap and gave
   107.6 and 114.2 % at slow, so that version was dropped. A DC run of the pump of 89e3feb with en low, idle at vdd and out
   at 0.9 V (a deck outside the project) puts src and snk at vdd through
   the idle switches, and the current into out then passes the two off
   pmos switches, xup_out and xdn_out_p, each at L = 0.15 um with 0.8 V
   across it and no gate drive: 2.35 and 1.99 nA at slow, and 64.5 and
   40.8 nA at the fast-hot crossing.

Pump leakage judged with idle at vdd
   The leakage row was held open on figures taken with idle forced to vdd,
   a condition the product never reaches. The bias stays on in standby
   (bias_en is tied high at the top level), the amplifier has no enable, and
   with preset low its input select passes vctrl, so the amplifier holds
   idle at vctrl as a follower. src and snk then sit within 2 mV of out, and
   the off steering switches carry 4 to 7 pA. The budget is met in the
   product's standby, and the idle-at-vdd case is a stress case only.

   The figures come from DC runs of pll_cp, pll_cp_amp, pll_bias and
   pll_filter connected as in pll_core, on the schematics of b978f28, with
   en and preset low, up and dn low, every pump code bit high and vctrl held
   by a source (a deck outside the project, one thread). vcal is 0.855 V at
   1.71 V and 0.945 V at 1.89 V. The whole current
   out of vctrl is given, with the pump's own part in parentheses. The rest
   flows into the amplifier's input select and preset switches, about
   0.16 nA of it through the filter's zero resistor into the preset
   switches at mid.

   .. list-table::
      :header-rows: 1

      * - Point at 125 C
        - vctrl 0.45 V (nA)
        - vctrl at vcal (nA)
        - vctrl 1.25 V (nA)
      * - ss, 1.71 V (slow)
        - 0.238 (0.004)
        - 0.246 (0.006)
        - 0.254 (0.007)
      * - ff, 1.71 V (fast_hot)
        - 0.220 (0.004)
        - 0.235 (0.006)
        - 0.375 (0.007)
      * - ff, 1.89 V, passives low
        - 0.231 (0.004)
        - 0.243 (0.006)
        - 0.251 (0.007)

   The worst case, 0.375 nA, moves the 59 pF of the filter by about 8 mV in
   2^16 cycles. The model bench's pump_leak_na is measured in the same
   condition, with out held at the lock voltage. It reads 0.247 nA at slow
   on b978f28 (``signoff sim signoff/pll.toml model --corner slow``), and
   the 50 ms standby of that run relocks in 1.19 us. With the amplifier
   left out and idle forced to vdd, the same deck reads 2.5 to 8.5 nA at
   slow, 51 to 250 nA at fast_hot and 75 to 350 nA at ff, 1.89 V, into
   vctrl over the window.


Closed loop
-----------

Slow feedback edge
   The counter's nor3_1 drove the detector's clock, its wire and the fb port,
   and fb rose in 600 ps in the loop. The detector flop fired after the vdd/2
   crossing at which the error is measured, so the loop locked with fb early
   by 87 ps at tt and 133.5 ps at slow. A clkbuf_2 now drives fb, which rises
   in about 100 ps, and the static error is 28.8 ps at tt and 42.1 ps at
   slow.

Wake latency ate the phase step
   The reference edges after the wake edge were moved 2 ns, but the start-up
   latency from run to the first fb edge (1.0 to 1.7 ns) cancelled most of
   it, so the loop started from -0.62 ns at tt and -0.18 ns at slow. The
   loop bench now measures the latency with a short run of the same deck and
   moves the reference by 2 ns plus that latency. The first error is
   -2.00 ns at every corner.

Lock voltage from the oscillator bench
   The oscillator bench biased the ring from an ideal 10 uA, and its lock
   voltage at slow lay 30.5 mV above that of the whole core. The loop then
   started 1.3 % off frequency and settled in 58 cycles. The loop bench now
   refines the lock voltage on the whole core with the pump off, in at most
   six runs, to 2 mV.

Operating point at the fast corner
   With a buf_2 or buf_4 driving fb, the operating point of the core at the
   fast corner needed source stepping and reported a singular matrix at the
   V-I converter's reference node, which the benches treat as a failure. A
   clkbuf_2 converges at every corner, but the margin of that operating
   point is small and has not been examined further.

Behavioural ring
   A nested .func inside a subcircuit gave "no such function" in ngspice, so
   the call was inlined. The behavioural ring nodes had no DC path and gave
   a singular matrix, so each has 10 Mohm to vss.

Pump bench
----------

Time step too small in one mismatch sample
   In the ripple run, where the filter is free, mismatch sample 4 at tt
   stopped at 134 ns with a time step too small at a body node of the pump's
   sink. The bench now runs with reltol = 1e-4 and trtol = 1, and all eight
   samples complete. The tighter control also lowered the computed ripple,
   so the spur at tt moved from -81 to -87 dBc.

Pump measured away from the loop's operating point
   The bench ran the pump at code 8 with out held at vdd/2, while the
   1.2 GHz loop runs codes 6 and 7 at its lock voltage, and the spur took the
   oscillator's gain at the lock voltage but the ripple at vdd/2. The bench
   now finds the preset band and its lock voltage at the corner with the
   oscillator bench's searches, takes that band's code from the pump code
   table, and holds out at the lock voltage in the charge run and starts
   the filter there in the ripple run. The slopes read 100.1 / 102.2 % at tt
   (band 6, code 6, 0.908 V), 102.1 / 103.7 % at slow (band 4, code 6,
   0.805 V) and 99.1 / 98.1 % at fast (band 9, code 7, 0.966 V), up / down.
   The down slope at tt rose from 99.9 % at code 8. The spur reads -74.1,
   -85.0 and -87.1 dBc. These are runs of the pump bench on dabf821, whose
   pump also carries the estimated wire loads of its internal nodes. With
   mismatch (`signoff sim signoff/pll.toml pump --corner tt --samples 8` on
   dabf821) the static error is at most 28.4 ps. The preset band then
   ranges from 3 to 7 and the code from 6 to 7, and one sample's up slope
   reads 94.3 %, which no row judges because the slope rows hold the
   nominal run.

Sign-off runs
-------------

Merged netlist read half-written
   A CI run of the commits up to 42058a2 on another machine failed the loop
   bench at tt, where ngspice exited with 1 on a band search deck, and the
   pump bench at slow, in its lock voltage search; the run of 7936677 here
   had passed both. Every bench wrote the finger-merged copy of each drawn
   cell to the same file, build/extracted/merged/NAME.merged.spice, with a
   plain write, and sign-off runs the benches side by side, so a deck could
   include a copy that another bench had just emptied and not yet filled.
   The copy is now written to a file of its own and renamed into place,
   and left alone when its text is unchanged, so a deck reads a whole copy;
   a unit test makes the rename fail and finds the old copy whole and no
   part file left (fixed in b93bd50).

Detector fault stopped on an unextracted kit cell
   After f2d73d2 make setup layout stopped in make cells, because the cell
   list took the bare prefix KIT_PREFIX of benches/pllbench/ngspice.py for a
   cell. And the planted fault pfd_reset_delay_removed puts an a21oi_2 into
   pll_pfd that no extraction covered, so under the fault the pfd bench
   stopped with "kit cells with no extraction" at every corner, which is no
   catch (``signoff run signoff/pll.toml --only faults -j 2``). A cell name
   now needs a character after the prefix, and make cells also scans the
   patches under tests/faults (cf180fa). The faulted detector then misses
   row pfd_reset at every corner (the records, Planted faults).

Bias fit stopped at the slow-cold crossing
   With the lvt threshold core, the model bench at ss, 1.71 V and -40 C
   stopped in its bias fit on 36bb944, because the core current still rose
   0.39 % over the last microsecond of the 6 us start run, against the
   0.2 % flatness that the fit requires of its final value. It is a plain
   first-order rise with a time constant of about 1.1 us, not a ringing. The
   start run now lasts 10 us, past the end of reset at 7.68 us, and the same
   run on the working tree that became the next commit met every model row
   there, with g of 1.30, 1.03 and 1.10 at N = 16, 20 and 24 and relock
   within 0.85 us (``signoff sim signoff/pll.toml model --corner slow --at
   temp=-40``).

Fingers merged twice outside sign-off
   make loop and make jitter failed at once on a fresh clone of 2d18c5f,
   with "finger merge: unexpected instance line" on the drawn ring. Outside
   sign-off they write one netlist from every block, which already holds
   the merged copy of each drawn cell, and the deck's include step merged
   that netlist once more and met its m= lines. The include step now leaves
   a netlist that carries the merged copy's first line as it is, and a unit
   test builds such a netlist and includes it (fixed in deab0ab). Neither
   target had been run since the ring was drawn.

CI over its CPU limit on the drawn ring
   `.ci/run` on a clean clone of 7936677, with the parallel fingers merged,
   took 41.5 minutes on 8 cores and 174.0 minutes of CPU, against 160. The
   run of ec14384 on the schematic took 152.7. The extracted ring still
   carries its wiring and junction capacitances on many more nodes than the
   schematic, and the oscillator, drift and fault runs grew most. The filter
   fault reruns the whole model bench at three corners. The fault now fails
   row filter_margin_plan of a filter bench that runs one AC deck, and a
   pump mismatch sample runs four offsets instead of six. `.ci/run` on a
   clean clone of b93bd50 took 22.1 minutes and 134.1 minutes of CPU, with
   the faults 132 s of wall time against 1202 s.

Sign-off run slowed by the extracted fingers
   The first sign-off run on the drawn ring (ec69b1e) took 38.9 minutes of
   bench time for the vco bench against 14.2 on the schematic, 73.7 for the
   loop bench against 47.0 and 37.8 for the drift bench against 12.8. The
   machine was shared for part of that run, but the make loop runs of
   c0e2717 also took 2111 to 2458 s of CPU for the closed loop against 1327
   to 1539 s before. Magic extracts every finger as its own device, and the
   ring had gone from 24 transistors to 255. The benches now merge the
   parallel fingers of the drawn cells into instances with m set (ring
   layout document, "Extracted over schematic frequency"), which ran the
   tuning deck 2.8 times faster with the same frequency to 1 ppm.

Whole-loop runs without the kit's start-up settings
   `make loop CORNER=tt` on ec69b1e preset band 4 where the loop bench of
   the sign-off run of the same commit presets band 5. Its oscillator ran
   2 % slow (band 4 at vcal 1.230 GHz against 1.255 GHz under sign-off, the
   same deck). ngspice started outside sign-off had no start-up file, so it
   ran without the kit's ngbehavior=hsa, which sets how W and nf of the
   kit's devices are read. Sign-off writes that file for its own runs. The
   benches' runner and run_deck.sh now write the same settings wherever
   sign-off has not given them (c0e2717), and the deck above gives
   1.255 GHz outside sign-off too. Every make-target figure recorded before
   c0e2717 (make loop, make jitter, make osc-noise, the check decks) was
   made without them. The affected devices are those with several fingers
   (pll_vtoi, pll_buffer, the schematic ring).

Loop bench near its time limit on 2 cores
   On 2 cores of this machine, shared with other runs for part of the time,
   `.ci/run` of 793e63c took 75.5 minutes (148 minutes of CPU), and the
   loop bench 28 to 34 minutes a corner against its limit of 40; its
   closed-loop simulation took 1367 to 1696 s of CPU, 2.3 times the figures
   of the 8-core run behind the README of 981241f. The sign-off run of
   401790c on 8 cores then took 46 to 55 minutes a corner for the bench,
   while the same short deck ran in 87 s against 46 s an hour before. The
   limit is now 120 minutes. A time step of 32 or 64 ps in place of 16 ps
   cut the closed loop's CPU by only 28 %: the time points fell by 37 to 40
   %, but more of them were rejected and each took more Newton iterations.
   It moved the static error at tt from 28.8 to 34.5 and 22.2 ps and the
   settling from 27 to 28 and 33 cycles, so the step stays at 16 ps (50
   steps a cycle at 1.2 GHz). These step trials were runs of `python3
   benches/pllbench/loop.py --blocks all --corner tt`.

Jitter budget
-------------

Random jitter of 100 ps at tt
   The first budget on the oscillator group gave 101.1 ps at tt, 99.9 ps at
   slow and 86.1 ps at fast against 12 ps. The nbias diode of the beta
   multiplier is mirrored into every ring header and footer, so its flicker
   noise becomes frequency noise in all three stages at once, and nbias has
   no low-pass yet. The V-I converter's ntail and ptail diodes, of 0.5 um^2
   of gate each, and its fixed-current device add 30 to 37 ps on their own.
   The fix is the nbias low-pass and larger mirror gates in the V-I
   converter. The ring's own devices give 3.2 to 3.8 ps. Runs of `make
   jitter CORNER=fast`, `CORNER=slow` and `CORNER=tt` at dbb320b.

Oscillator copies slowed by a shared run net
   Two oscillator groups on one run buffer ran 0.33 % slower than one alone,
   so the charge kicks of the first impulse sensitivity run covered only 0.4
   of the cycle. Ring ripple couples through the wide stop switches onto run,
   and two rings doubled it. Each copy in the budget's decks now has its own
   kit buffer and the core's 20 fF run wire, and the copies agree within
   2e-8. Runs of the budget's frequency deck with one and two copies at tt.

Loop bench of two runs
----------------------

Feedback and detector edges in the settling run on the time steps
   The first settling runs at tt, with 100 ps steps at most, settled in 45
   to 47 cycles with a static error of 32 ps. The same deck with 16 ps steps
   gave 32 cycles and 19.2 ps. ngspice took whole 100 ps steps through the
   stand-in's fb edges and the detector's edges, because the default charge
   tolerance (chgtol, 1e-14 C) is larger than the charge of a kit cell's
   node, so the truncation error never cut the step. The stand-ins alone,
   at 1.26 GHz over 24, gave fb periods that alternated by 96 ps. The
   settling deck now sets chgtol = 1e-15 and trtol = 1, with which it gave
   31 cycles and 18.8 ps at 100 ps steps, and the stand-ins alone keep
   every fb period within 3 ps. A chgtol of 1e-16 gave 32 cycles and
   20.0 ps for 40 % more CPU. These were runs of the settling deck of
   f817d3d at tt, with the options added to the deck.

Settling run slower than the transistor loop at slow
   On the re-sized oscillator group the settling run settled in 47 cycles
   at slow with a 250 ps overshoot, where the whole transistor loop took 29
   cycles and 80 ps. The transistor oscillator group speeds up by a few MHz
   over the microseconds after run at a fixed vctrl (4.1 MHz after 2 us at
   slow), and the stand-in did not. The stand-in now carries that drift as
   two first-order states fitted on a 2 us oscillator run in the same bench
   run, and settled in 30 cycles at slow. Runs: ``make loop-settling
   CORNER=slow`` and ``make loop CORNER=slow`` on the analog blocks of
   09acf48.

Lock window fits with two largest steps
   The first sign-off run of 72dec67 failed every loop and model row. The
   lock window bench had made its 5 ps largest step an explicit .tran field,
   and the fits still appended their own 50 ps field to that line, which
   ngspice rejects. The lock window deck now takes the largest step as an
   argument, and a test reads the .tran line of both decks (fixed in
   7e52811).

Circular import of the loop bench
   The loop bench imported the fits module, which reaches the loop module
   through the jitter budget, so the loop bench failed at import when it was
   the first module loaded. The fits are now imported where the model
   comparison needs them, and a test imports each bench module first
   (fixed in 7f45f9f).

Oscillator gain near vcal in the fits
   At slow a grid point 0.02 V from vcal made band 5's fitted gain 478 MHz/V
   against 513 MHz/V measured directly. The fits leave out grid points
   within 25 mV of vcal (fixed in 5b5835e, model bench at slow).

Operating point of the core at the fast corner
   The first fast-corner run of the loop bench of 9b30985 failed in its
   second core run, with the filter preset at 0.96987 V. Gmin stepping
   failed there, and source stepping reported a singular matrix at the V-I
   converter's reference node. The first core run, at 0.96616 V, converged
   by gmin stepping. Shortened copies of both decks needed source stepping
   at every start voltage tried between 0.960 and 0.972 V, so which runs
   converge is erratic. The core and transistor runs now try the start
   voltage again 0.3 mV above, 0.3 mV below and 0.6 mV above when ngspice
   reports a singular matrix, and fail after that. The cause in the core
   has not been examined.

Loop model
----------

Wrong times inside package functions
   The first step run of the real-number model, made before e94a781 with
   `vvp` on model/bench/tb_step.sv and the tt fits, lost lock at once and
   printed a stream of vpip_scope_from_handle errors. The filter's
   evaluation read $realtime inside a package function, where Icarus 13
   has no module time scale. Every module now passes its own $realtime to
   the package functions, and the same run settles in 32 cycles.

vctrl above the supply
   The logic bench's unreachable case, run on the model before de552f4,
   ended locked with vctrl at 1.99 V, above vdd, because the filter had no
   bound and the end segment of the band curve extends without limit. The
   filter now holds vctrl at 0 V or vdd_v once the pump drives it there,
   with the time of reaching the rail solved exactly, and the model's
   fastest frequency of band 0 at tt is 2.26 GHz.

Control logic
-------------

Cold search with the bias still settling
   The first logic bench run around the loop model (458af20) chose band 15
   (3.85 % fast) at N = 16 and band 9 (3.71 % fast) at N = 20 on a cold
   start, where bands 16 and 10 lie within 0.11 %. bias_start was high for
   32 cycles only. With the planning settling of the model's tt fits (0.5 us
   with bias_start high, 5 us without) the bias was still about 11 % low when
   the search began, so every band raced slow and the search moved one step
   too fast. BIAS_START_CYCLES is now 192 of the 256 reset cycles, which
   leaves the bias within 0.1 %. Run: `python3 benches/logic/run_logic.py
   cold_16 cold_20`.

Search started with the filter at a rail
   With vctrl clamped at 1.8 V to force a loss of lock, the search that
   followed the release raced its bands while the amplifier was still
   slewing the filter down, and the loop relocked with vctrl at 1.32 V,
   outside the window. Eight preset cycles move the filter by only about
   0.4 V. The preset count of a search step and of the preset wake now
   starts once vhi and vlo are both low, at most 48 cycles after the preset
   began. Run: `python3 benches/logic/run_logic.py rail_high` on 458af20
   with the bias_start count above (fixed in 5dcd3ef).

Loss of lock one cycle over its bound
   On the development stand-in of the model that preceded pll_model, a loop
   pushed off lock lost it 9 cycles after the error began, against 8. The
   two synchronisers, the 4-cycle count and the mode register add up to
   that. The fourth late sample now ends the lock in the same cycle.

late lost behind the clock tree
   With pll_ctrl's clock delayed by 250 or 500 ps behind the reference at
   the pins, the logic bench of b93bd50 (with the delay added to the
   testbench) failed 35 and 36 checks, with lock declared on errors of 1.02
   to 2.51 ns in 18 of 20 cases. late entered the synchroniser on the rising
   edge, just after the lock window had cleared it, so only up and dn at the
   falling edge were seen. late is now sampled on the falling edge with up
   and dn. Run: ``run_logic.py --clock-tree-ps 250`` and ``--clock-tree-ps
   500``.

Faster band chosen with the fitted slow latency
   With bands at +3.9 % and -2.6 % of 1.2 GHz and the 2119 ps wake latency
   fitted at slow, the search on fcb3f1d chose the +3.9 % band at 0 and
   250 ps of clock-tree delay, because it compared the neighbours by the
   cycle of their first high sample. With the 1.3 ns latency of the slow
   fits file it chose the right band, so that case alone did not show the
   fault. The neighbours are now compared by an error that allows for the
   latency. Run: ``run_logic.py latency_slow latency_slow_fitted`` on a copy
   of fcb3f1d.

Preset one cycle long after a changed band code
   A wake through the preset path whose band code had changed held preset
   for 6 cycles where 5 were wanted (registers case), because the band's
   update in the first preset cycle restarted the count. Only a change of
   ratio restarts it now.

Slip counted twice inside the reset pulse
   The first copy of the slip count in benches/pllbench/calibration.py
   counted rising dn samples less rising up samples. For band 0 of the slow
   fits at N = 24 (-2.6 % at vcal) it gave -1 where fb loses three cycles,
   because two samples fell inside the detector's reset pulse with up and
   dn both high and each also counted as a dn slip. The count, in Python
   and in pll_ctrl_search, takes up alone and dn alone only.

Unreachable case checked before its second search ended
   With the gain calibration the cold search takes about 1980 cycles, so
   the unreachable case's check at 2500 cycles came inside the search that
   follows the first acquire time-out, and failed on a loop not yet closed.
   Its first calibration at N = 16 also counted one slip more than the
   Python copy, because at twice the reference rate the reset count leaves
   the model's bias 0.3 % low. The case now holds reset for 4 us and checks
   after 5000 cycles. Run: ``run_logic.py --clock-tree-ps 0`` on the
   calibration's first build.

Gain constant set on straight-line fits
   CAL_GAIN = 159 of 79c6ad9 was set on the fits of tests/cases, whose band
   curves are straight lines. On the model's fits of the extracted ring from
   the sign-off run of b93bd50, the same rule gave g from 1.29 to 1.99, with
   1.99 at slow N = 16 and 24. The ring's curve flattens above vcal, so the
   secant from vcal to vedge_hi lies between 0.56 and 0.85 of the slope at
   the lock voltage. Run: ``python3 benches/pllbench/calibration.py
   --low-tap vcal --gain 159`` on the copies of those fits in tests/cases.

No constant for the counts at vcal and vedge_hi
   With one secant factor for the counts at vcal and vedge_hi, no CAL_GAIN
   held g within 0.9 to 1.4. The secant ratio spreads by 1.52 over corners
   and ratios, which leaves no room for the code steps of 12 to 20 % at
   codes 5 to 8. The best constants, 100 to 110 (a factor of 0.63 to
   0.69), gave g from 0.897 at fast N = 24 to 1.332 at slow N = 24, and 116
   to 121 gave 0.920 to 1.489. The counts are now made at vedge_lo and
   vedge_hi, whose secant lies between 0.78 and 1.03 of the slope. A factor
   of 0.91 (CAL_GAIN = 289) gives g from 1.071 to 1.332, and every constant
   from 265 to 292 holds the window. Run: the command above with ``--gain
   105`` and ``--gain 118``, and without ``--low-tap`` for the new rule.

Gain preset too short at a 100 MHz reference
   With the two gain presets at 24 cycles, the logic bench's unreachable
   case (100 MHz reference) counted -38 slips at vedge_lo for N = 24 where
   the Python copy gave -36. After the edge race of band 0 at vedge_hi, the
   amplifier needs 288 ns for the 0.72 V down to vedge_lo, so 24 cycles of
   10 ns left it slewing as the count began. Near 45 % slow the count does
   not follow the frequency monotonically, and the short slew moved it by
   2. Both presets now last 32 cycles. Run: ``python3
   benches/logic/run_logic.py`` on 3db73d7, stopped after that failure, and
   ``run_logic.py unreachable`` at the three delays on the change committed
   as 5bef2a1.

Gain over 1.4 at the slow-cold crossing
   With CAL_GAIN = 289 on the plain difference of the two counts, the model
   bench gave g of 1.075, 1.489 and 1.434 at N = 16, 20 and 24 at ss,
   1.71 V, -40 C, and 1.098, 1.375 and 1.079 at ff, 1.71 V, 125 C, on
   24a5a5e and again on 58fd0db. At -40 C the ring's curve is more sharply
   peaked (band 0 rises by 950 MHz/V between 0.65 and 0.75 V and by
   108 MHz/V between 0.45 and 0.55 V), and bands 3 and 0 lock at 0.82 V,
   below vcal, on the steep side. There the secant from vedge_lo to
   vedge_hi is 0.71 of the fitted slope at the lock voltage, against 0.78
   to 1.03 at the corners, so both codes came out one step high. Run:
   ``signoff sim signoff/pll.toml model --corner slow --at temp=-40`` and
   ``--corner fast --at temp=125 --at vdd=1.71`` on 58fd0db, whose fits
   are kept in tests/cases. Three rules were then tried offline on these
   fits and on those of b93bd50 at tt, slow and fast, fifteen loops in all.

   1. A lower constant on the plain difference. Only CAL_GAIN = 265 and
      266 (a secant factor of 0.83) hold all fifteen within 0.9 to 1.4, at
      0.917 to 1.285. Code 6 at fast N = 24 needs 264 or more and code 6
      at slow-cold N = 24 needs 266 or less, so a count one slip off at
      either would move a loop out of the range. Not taken. Run:
      ``python3 benches/pllbench/calibration.py --weights 1 1 --gain 265``
      on the five fits files of ``make gain-table`` (c607f2e).
   2. Rounding toward the lower code, with the code thresholds at k - 0.4,
      k - 0.3 or k - 0.2 in place of k - 0.5, or at the geometric mean of
      k - 1 and k. The constants that hold the range narrow from 0.9 % wide
      to 0.7, 0.4 and 0.1 %, and geometric rounding gives 1.1 %, because the
      spread comes from the secant and not from the rounding. Not taken.
      Run: a scratch evaluation of the thresholds on the same fits, not
      kept.
   3. The count at vedge_hi weighted three times the count at vedge_lo. A
      band that locks lower gathers more of its count at vedge_hi, so the
      weighted sum reads its steeper slope. The constants that hold all
      fifteen span 8.6 % (every integer from 474 to 513), and 493, their
      geometric centre, gives 0.920 to 1.285. Other weights hold narrower
      spans: 4.5 % for 5 and 3, 6.0 % for 7 and 1, and 2.3 % for the count
      at vedge_hi alone. Taken in c607f2e. Run: ``make gain-table``, and
      the model bench at the slow-cold crossing on c607f2e, which gave
      1.075, 1.285 and 1.238.

Bias fit stopped at ff, 1.89 V, 125 C
   The model bench with ``--corner fast --at temp=125`` stopped in its fits
   on c607f2e and again on db7be2d. Over the final 1 us of the bias start
   run (a 6 us start-up at a 3 ns step) the core current moved by 1.1 %
   peak to peak on c607f2e and by 2.8 % on db7be2d, where the fit allows
   0.2 % from the mean. The waveform shows a steady oscillation of the
   threshold-referenced core, near 9 MHz on c607f2e and 8 MHz on db7be2d,
   with pvt swinging between 1.34 and 1.62 V and vt_gate between 0.26 and
   0.39 V. At a 0.25 ns step the amplitude is the same, so the step is not
   the cause. The 0.8 pF on vt_drain was sized on the regular pmos core at
   tt. With the lvt pmos the same start run also oscillates at tt (0.56 %
   peak to peak), at fast (6.3 %), at ff, 1.89 V and 27 C (5.4 %) and at
   the fast-hot crossing (1.7 %), so the model bench's fits on db7be2d would
   stop there as well. The bias bench did not see it, because its starts
   over temperature ran at a 20 ns step, where gear damped the oscillation
   out.

   xvt_comp is now 1.6 pF. At ff, 1.89 V and 125 C, 1.0 pF still rang for
   about 1 us and 1.2 pF for about 0.6 us, while with 1.6 pF pvt is within
   2 mV of its final value 0.4 us after the ramp. The nbias current reaches
   1 % of its final value at 1.8 us with each of them. With 1.6 pF the start
   run is flat to 0.002 % at tt, slow, fast, the fast-hot crossing and ff,
   1.89 V at 27 and 125 C. The bias bench's starts over temperature now
   hold a 2 ns step. At that step the bench fails its final-value check at
   fast with 0.8 pF and passes with 1.6 pF.

   At the slow-cold crossing the start run's current still rises by 0.39 %
   over its final 1 us (0.22 % from the mean) with either capacitor. This
   is a slow settling and not an oscillation, and the model bench was not
   run there.

   Runs. The start runs above are the fit's own deck
   (benches/pllbench/fits.py, bias_deck) run from a scratch script on the
   model run's header, with pll_bias and the step swapped, schematic, not
   kept. ``signoff sim signoff/pll.toml bias --corner tt,slow,fast`` gives
   the same rows before and after the change, schematic. Each cell gives
   tt, slow and fast, and nbias_settle_cold is at slow and -40 C.

   ==========================  ====================  ====================
   Row                         db7be2d, 20 ns        f96d6e4, 2 ns
   ==========================  ====================  ====================
   bias_flat (%)               1.27, 1.10, 1.40      1.27, 1.10, 1.40
   bias_startup (ns)           1380, 1790, 1106      1388, 1781, 1104
   nbias_settle (%)            0.025, 0.007, 0.033   0.025, 0.007, 0.033
   nbias_settle_cold (%)       0.51                  0.51
   ==========================  ====================  ====================

   ``signoff sim signoff/pll.toml model --corner fast --at temp=125`` on
   f96d6e4 (schematic filter, extracted ring) now completes. g is 0.919,
   1.076 and 1.064 at N = 16, 20 and 24, and the phase margins are 61.5,
   61.3 and 61.3 degrees. Relock takes 0.97 us after a standby and 1.01 us
   after a rate change, which misses the 1 us stretch goal and meets the
   2 us limit. Jitter is 7.46 ps, and every other row is met (6.5 min of
   CPU). ``signoff sim signoff/pll.toml model --corner tt,fast -j 2`` on
   f96d6e4 also completes, with every row met but relock_rate_stretch at
   fast (1.03 us):

   =========  ====================  ====================  ===========
   Corner     g at N = 16, 20, 24   Phase margin (deg)    Relock (us)
   =========  ====================  ====================  ===========
   tt         1.082, 1.097, 1.070   61.8, 61.7, 61.8      0.91, 0.95
   fast       1.043, 1.044, 1.038   60.9, 60.9, 60.9      0.99, 1.03
   =========  ====================  ====================  ===========

   Relock is given after a standby and after a rate change. The model bench
   was not run again at slow or the crossings, and the control logic
   document still gives its fast rows of the temperature swap from
   24a5a5e.
