Design review
=============

The plan was reviewed before design against the specification and the
locked limits. Each finding below was shown with a worked case. The table
keeps the failing case, its severity, the fix taken into the plan and the
bench or case that covers it. A finding whose check is not built yet says
so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4-bit bank of ratio 2.4 steps by 9.3 % at the top. With a 20 %
       band span, codes 0 and 1 overlap by 9.8 % at the slow corner, below
       the 10 % band overlap limit.
     - serious
     - 5-bit bank, per-band span of at least 22 % at every corner.
     - vco bench, row band_overlap at tt, slow and fast. The slow-cold
       crossing has not been run yet.
   * - 2
     - A loop-gain window of 0.75 to 1.4 fails at the slow corner, where R
       and C move the zero and pole down by 1.26. g = 0.75 settles in 44
       cycles and g = 1.4 leaves 54.8 degrees.
     - serious
     - C2 = 1.9 pF, 4-bit pump DAC in 12.5 uA steps, icp code aimed at
       g = 1.15, usable g of 0.9 to 1.4.
     - Not built yet. The model bench sweep of g and the loop run at the
       slow corner on the lowest code are pending.
   * - 3
     - A 60-cycle loop run judges settling against a final value that
       still holds the zero's tail, so it reports 31 to 36 cycles where the
       truth is 34 to 44.
     - serious
     - Start the filter at the corner's lock voltage for the preset band
       (within 13 mV), run 100 cycles, take the final value from cycles 91
       to 100.
     - loop bench at every corner. The model check against a 200-cycle run
       is not built yet.
   * - 4
     - An XOR-and-delay lock window sampled at a fixed time after ref sees
       errors of one sign only, so a rate change 4.7 % off declares lock at
       cycle 16 with a 2.1 ns error.
     - serious
     - The window flop is clocked at the end of each XOR pulse and samples
       the XOR delayed by the window. An up or dn seen high at the falling
       edge of ref counts as late.
     - lockwin bench at 0.3, 0.9 and 1.5 ns of both signs at every corner.
       The logic cases (band 4.7 % slow and fast, vctrl at each rail) are
       not built yet.
   * - 5
     - Retained codes go stale with temperature. A code searched at 27 C
       and reused at 117 C needs vctrl above the window, and relock takes
       about 4.7 us.
     - serious
     - pll_vmon compares vctrl with 0.375 and 0.625 of vdd. 64 cycles
       outside moves the retained codes one step for their next restart.
     - Not built yet (model case with cold and hot fits).
   * - 6
     - After 43 ms of standby at 1.2 nA of leakage the filter reaches 0 V
       and relock takes 2.02 to 2.14 us at the slow corner.
     - serious
     - A standby longer than 2^15 cycles wakes through the preset path.
     - Not built yet (model case of 50 ms standby with the pump's measured
       leakage).
   * - 7
     - Nothing holds the pump's idle node during a one-sided pulse. The
       node droops 43 mV in 50 ps and returns 3.7 of 5.0 fC, so the pump
       gain falls to 0.13 to 0.26.
     - serious
     - 5 pF of MIM on the idle node, with the amplifier stable into it and
       recovering within one cycle.
     - pump bench, rows pump_slope_up and pump_slope_down at every corner
       (charge against offset at 50, 100 and 200 ps of both signs).
   * - 8
     - At the slow corner code 0 at vcal is 2.6 % low at 1.2 GHz, so the
       search ends on the end code with the same sign and sets cal_fail in a
       healthy part.
     - minor
     - At an end code, race again with the filter preset to the window
       edge, and set cal_fail only if the sign holds.
     - Not built yet (logic bench cases).
   * - 9
     - Comparing neighbours by the count of out-of-window samples picks the
       farther band, because the count stops rising past about 3 % error.
     - minor
     - Compare the first cycle at which a high sample is seen.
     - Not built yet (logic bench case with bands at -3.0 % and +6.1 %).
   * - 10
     - Jitter and spur were estimated low. A ring at -85 dBc/Hz at 1 MHz
       gives 12.6 ps at the slow corner, and a 150 ps offset at the fast
       corner with g = 1.4 gives -36.1 dBc.
     - minor
     - Ring phase noise of at most -90 dBc/Hz (tt) and -88 dBc/Hz (slow)
       at 1 MHz, static error design target 50 ps.
     - Not built yet (jitter budget at the slow corner with g at 0.9, pump
       spur with the offset forced to 150 ps).

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases.
Each was checked against the plan and holds for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Code tracking never ends while locked. The running band is never
       changed, so once the die heats past vtap_hi, vhi stays high and every
       64 cycles all three retained codes move another step, up to the end
       stop within about 40 us. The next rate change then starts more than
       the band's reach off target and needs a search.
     - serious
     - Tracking moves the retained codes one step and is then blocked until
       a restart has used the new code. A wake whose band code changed
       during standby goes through the preset path.
     - Not built yet. The rule is part of the logic's description in the
       pending list, with a logic bench case of a slow temperature ramp
       while locked.
   * - 12
     - The plan sets icp from K measured at each corner, which the chip
       cannot measure. With one stored code per band, a part whose K/N is
       1.3 times the value behind its code runs at g = 1.5, outside the
       usable range, while benches that recompute the code pass.
     - serious
     - Every bench takes icp from one table, model/icp_table.csv, made at
       tt from the measured K at vcal of each band for g = 1.15. It is the
       register block's reset table.
     - loop bench at tt, slow and fast with the tt table. The model bench
       is not built yet and must use the same table.
   * - 13
     - A bank ratio of 2.4 cannot centre all three ratios at every corner.
       At the slow corner the fastest band reaches only 1.09 GHz at vcal, so
       1.2 GHz needs about 1.21 V and vhi trips without any drift.
     - serious
     - Bank ratio of at least 2.9, and bands covering 0.8 to 1.2 GHz at
       vcal at every corner.
     - vco bench, rows bank_ratio, band_top_at_vcal and band_bottom_at_vcal
       at every corner.
