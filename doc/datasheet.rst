Datasheet
=========

The analog core, pll_core, multiplies a 50 MHz reference by N = 16, 20 or
24. It runs from one supply of 1.71 to 1.89 V between -40 and 125 C. Its
digital inputs are driven by the control logic pll_ctrl, which is described
in the control logic manual. In the transistor benches those inputs are set
by the testbench.

Ports of pll_core
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 50 MHz reference, clocks the detector, the wake flop and the monitor
   * - run_req
     - in
     - run request from the logic, retimed to run on the next ref_clk edge
   * - bias_en
     - in
     - enables the bias generator, tied high (the bias stays on in standby)
   * - bias_start
     - in
     - bypasses the nbias filter of the V-I converter while the bias starts,
       high for the first 256 reference cycles of reset
   * - cp_en
     - in
     - enables the pump; low tri-states it
   * - preset, vsel0, vsel1
     - in
     - preset drives both filter nodes to the tap that vsel selects
       (00 vcal, 01 vedge_lo, 10 vedge_hi)
   * - icp0 to icp3
     - in
     - pump current, code times 12.5 uA
   * - band0 to band4
     - in
     - band code, 0 is the fastest band
   * - sel0, sel1
     - in
     - feedback ratio, 00 for N = 16, 01 for 20, 10 for 24
   * - clk_out
     - out
     - output clock, drives 200 fF
   * - fb
     - out
     - divided clock at the detector
   * - up, dn
     - out
     - detector outputs, for the logic's slip check at the falling edge of
       ref_clk
   * - late
     - out
     - set when the last comparison exceeded the lock window
   * - vhi, vlo
     - out
     - vctrl above 0.625 or below 0.375 of vdd, sampled on ref_clk
   * - vctrl
     - analog
     - control voltage, the filter's upper node
   * - vdd, vss
     - supply
     - 1.8 V nominal

Wake
----

While run is low the ring stands still in a fixed state, the divider is held
with fb low and the detector is held in reset. run_req is sampled by a kit
flop on the rising edge of ref_clk, so run rises a clock-to-output delay
after a reference edge. The first fb edge then trails the next reference
edge by the start-up latency of the ring and the divider only, and the loop
starts from a small phase error with no cycle slip. The oscillator starts at
its final frequency, because no node of the group holds a slow charge from
standby (rows drift_after_run and drift_phase).

Operating figures
-----------------

The figures of every corner, with the run that made each, are in the results
table of the README. They come from schematic simulations. Nothing has been
drawn or extracted yet. Random jitter and phase noise are estimates from the
jitter budget, given in the jitter budget document by source.
