Jitter budget
=============

The random jitter of clk_out at 1.2 GHz is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
budget combines the ring's simulated impulse sensitivity with the device
noise that .noise gives at the bias points of the ring's cycle. The result is
shaped by the loop's transfer and integrated from 10 kHz to 25 MHz. Every
figure below is an estimate from the schematic netlists, because no block is
drawn yet.

Method
------

The budget is built by benches/pllbench/jitter.py, which runs the decks and
hands their results to model/jitter.py and model/loop_equations.py. Each deck
holds pll_osc with its own pll_bias, the core's wire loads on nbias and run,
pll_div2 on clk_out and the 200 fF output load. vctrl is held at the lock
voltage of the preset band for 1.2 GHz. The band comes from the oscillator
bench's search at vcal, and the lock voltage is refined on the budget's own
deck to within 0.1 % of 1.2 GHz.

.. list-table::
   :header-rows: 1

   * - Run
     - Content
   * - impulse sensitivity
     - two copies of the oscillator group in one transient, 400 steps a
       cycle with reltol = 1e-4. The kicked copy gets 48 triangular charge
       kicks of 3 fC, 10 ps wide, into p0, one every 5.02 periods so that
       they step through the cycle. The phase shift of each kick is read
       from the clk_out rising edges against the unkicked copy, which shares
       the time grid.
   * - sensitivities
     - eight copies in one transient: one plain, one for each gate line
       (ntail, ptail, nfix and pfix) with a small steady current into that
       line, one with 1 uA into p0, and two with vctrl 10 mV below and above
       the lock voltage. They give the frequency per volt on each gate line,
       the oscillator gain K, and a check of the mean ISF.
   * - device noise
     - 16 states of the cycle, evenly spread, with p0, p1 and p2 forced by
       voltage sources to their transient values. The copy's run is high at
       the operating point, as in operation. At each state .noise (KLU off)
       gives the noise current into each forced node and the frequency noise
       carried by the four gate lines, device by device, from 10 kHz to 100
       MHz. An AC run gives the capacitance of p0 at each state.
   * - pump
     - pll_cp with pll_bias, pll_cp_amp and pll_filter, its output held at
       the lock voltage with the preset band's code. A DC run with up alone
       gives Icp, and .noise with up and dn both high gives the output
       current noise.
   * - filter
     - the admittance of pll_filter at 1 kHz, 400 kHz and 1 GHz, which gives
       R, C1 and C2 at the corner.

The impulse sensitivity is normalised as Gamma(x) = q_max dphi/dq, with the
phase x in periods from the rising vdd/2 crossing of p0 and q_max = C vdd,
where C is the mean small-signal capacitance of p0 over the cycle. A later
clk_out edge is a negative phase shift. p1 and p2 take the ISF of p0 shifted
by their measured delays, which assumes that the three stages are alike.

A device of the ring, the bank or the buffer feeds one forced node with one
sign over the whole cycle. Its phase noise is

.. math::

   L(f) = \frac{\overline{\Gamma^2 S_w} + \left(\overline{\Gamma \sqrt{S_{1/f}(f)}}\right)^2}
          {8 \pi^2 f^2 q_{max}^2}

where S_w and S_1/f are the device's own one-sided white and flicker current
densities at each state and the bars are means over the 16 states. For a
stationary white source this is Gamma_rms^2 S / (8 pi^2 f^2 q_max^2), which
counts the one-sided density into a random walk of phase and is 3 dB above the
expression printed by A. Hajimiri and T. H. Lee ("A general theory of phase
noise in electrical oscillators", IEEE Journal of Solid-State Circuits, 1998,
section IV). Noise at the harmonics of the carrier reaches the phase only
through the white term.

The bias and V-I converter devices reach all three stages together through
the gate lines of the split tail. nfix and pfix drive the fixed share of
every header and footer (14 of 20 fingers), and ntail and ptail drive the
tuning share. Each line is held directly by a diode of two fingers of the
devices that it drives, with no filter between them. The fixed footers and
headers are therefore 7 times their diode and the tuning ones 3 times. A noise
current of these devices changes sign at the node from the rising to the
falling half of the cycle, so they are taken through the measured frequency
sensitivity instead. The .noise output is the sum of K_x v(x) over the four
lines, and L(f) = S_f(f) / (2 f^2).

The four partial sensitivities are solved from the four nudged copies,
because a nudge can also move another line (ntail moves ptail through
xpref). Each nudge is sized from its line's resistance in a 1 Hz AC run to
move the line by about 5 mV, with at most 2 uA. The run fails unless every
nudge moves its own line by 1 to 20 mV and the moves separate the four
lines.

The output phase noise is the free-running L(f) times the loop's high-pass
1/(1+G)^2, plus the thermal noise of the filter resistor through its own
transfer and the pump's noise through N G/(1+G). G(s) is Icp/(2 pi) Z(s) 2 pi
K / (N s) with the half-period sampling delay, taken with N = 24, the measured
Icp of the preset band's code from model/icp_table.csv, the fitted filter and
the measured K. Both sides of the pump are on only for the detector's reset
pulse, taken as 300 ps, the top of its row. The pump's white noise is scaled
by that duty of 1.5 % and its flicker noise by the duty squared. The rms
jitter is the square root of twice the integral of L(f) over 10 kHz to 25
MHz, divided by 2 pi times the carrier.

A transistor whose thermal noise comes out of the model negative (ngspice
prints it as not a number) has that component taken as zero. The budget
lists such devices.

Results
-------

Every corner was run on the re-sized oscillator group, with nbias low-passed
in the V-I converter, at commit f1ac3e4 with `make jitter CORNER=tt`, `make
jitter CORNER=slow` and `make jitter CORNER=fast`. The runs took 236 s (tt),
225 s (slow) and 269 s (fast) of CPU. doc/phase_noise_tt.png shows the
free-running phase noise of each group and the output phase noise at tt from
this run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - preset band, lock voltage (V)
     - 8, 0.942
     - 5, 0.924
     - 12, 0.943
   * - Gamma_rms, Gamma_dc
     - 2.11, 0.016
     - 2.36, 0.130
     - 2.21, -0.184
   * - K (MHz/V)
     - 669
     - 492
     - 927
   * - pump code, Icp (uA)
     - 6, 74.2
     - 5, 49.1
     - 6, 93.3
   * - loop gain g, crossover (MHz), margin (degrees)
     - 1.10, 2.23, 61.6
     - 0.64, 1.32, 64.4
     - 1.61, 3.23, 58.0
   * - free-running L at 1 MHz, all sources (dBc/Hz)
     - -75.4
     - -77.1
     - -73.8
   * - free-running L at 1 MHz, ring devices only (dBc/Hz)
     - -98.8
     - -99.5
     - -96.6
   * - rms jitter, 10 kHz to 25 MHz (ps)
     - 24.9
     - 30.8
     - 22.3
   * - rms jitter at g = 0.9, 1.15 and 1.4 (ps)
     - 28.6, 24.2, 21.4
     - 24.5, 20.9, 18.5
     - 32.7, 27.7, 24.3
   * - V-I converter (ps)
     - 24.8
     - 30.7
     - 22.2
   * - bias generator (ps)
     - 0.5
     - 0.7
     - 0.4
   * - ring headers, footers and run switches (ps)
     - 1.5
     - 1.7
     - 1.5
   * - ring inverters (ps)
     - 0.9
     - 1.6
     - 0.7
   * - filter resistor, pump (ps)
     - 0.9, 0.8
     - 1.0, 0.7
     - 0.8, 0.7

The filter on nbias removed the bias generator's share, from 94.5 to 0.5 ps
at tt. The V-I converter now carries almost all of the jitter. Its ntail
diode (xvtoi.xndiode, 20.0 ps at tt and 23.7 ps at slow), its ptail
reference (xvtoi.xpref, 10.5 and 15.7 ps) and its fixed-current device
(xvtoi.xfix, 7.4 and 8.3 ps) lead. These references keep gates of 0.5 to
1.4 um2 because larger ones cut band 0's span, so the estimate stays over
12 ps at every corner. At fast the thermal noise of xbuffer.xn4 and of the
ring's two always-on run switches came out negative and was taken as zero.

The ring's own devices give -98.8, -99.5 and -96.6 dBc/Hz at 1 MHz at tt,
slow and fast, inside the ring budget, and the ring inverters add 0.7 to
1.6 ps, so the minimum inverter length can stay.

With the tt code table the loop gain at N = 24 is 1.10 at tt, 0.64 at slow
and 1.61 at fast by these equations, outside the usable window of 0.9 to 1.4
at slow and fast.

Results before the nbias filter
-------------------------------

Every corner was run on the circuits of commit dbb320b with `make jitter
CORNER=fast`, `make jitter CORNER=slow` and `make jitter CORNER=tt`, in that
order. The runs took 212 s (fast), 193 s (slow) and 194 s (tt) of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - preset band, lock voltage (V)
     - 6, 0.909
     - 4, 0.767
     - 9, 0.956
   * - carrier in the kicked run (GHz)
     - 1.201
     - 1.201
     - 1.201
   * - mean capacitance of p0 (fF)
     - 140.5
     - 140.2
     - 141.6
   * - Gamma_rms, Gamma_dc
     - 2.57, 0.003
     - 2.86, 0.205
     - 2.78, -0.179
   * - mean dphi/dq from the kicks, from 1 uA into p0 (rad/pC)
     - 0.014, -0.026
     - 0.86, 0.78
     - -0.67, -0.72
   * - K (MHz/V), K_n and K_p (GHz/V)
     - 648, 2.38, -1.64
     - 527, 1.12, -1.65
     - 876, 4.07, -1.62
   * - R (kOhm), C1 (pF), C2 (pF)
     - 7.00, 57.0, 1.90
     - 8.38, 64.0, 2.14
     - 5.85, 50.4, 1.68
   * - pump code, Icp (uA)
     - 6, 74.2
     - 6, 59.0
     - 7, 108.5
   * - loop gain g, crossover (MHz), margin (degrees)
     - 1.07, 2.16, 61.8
     - 0.83, 1.67, 63.6
     - 1.76, 3.53, 56.7
   * - free-running L at 1 MHz, all sources (dBc/Hz)
     - -63.9
     - -65.7
     - -62.3
   * - free-running L at 1 MHz, ring devices only (dBc/Hz)
     - -92.2
     - -93.5
     - -90.0
   * - rms jitter, 10 kHz to 25 MHz (ps)
     - 101.1
     - 99.9
     - 86.1
   * - rms jitter at g = 0.9, 1.15 and 1.4 (ps)
     - 111.9, 97.0, 87.0
     - 95.2, 83.3, 75.4
     - 127.5, 109.7, 97.7
   * - rms jitter with the bias generator's devices left out (ps)
     - 36.0
     - 37.4
     - 30.0

The share of each group, integrated alone through the same loop:

.. list-table::
   :header-rows: 1

   * - Group
     - L at 1 MHz, tt (dBc/Hz)
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - bias generator (pll_bias)
     - -64.5
     - 94.5
     - 92.6
     - 80.7
   * - V-I converter (pll_vtoi)
     - -72.4
     - 35.8
     - 37.2
     - 29.8
   * - ring headers, footers and run switches
     - -93.2
     - 3.4
     - 3.3
     - 3.2
   * - ring inverters
     - -99.1
     - 1.7
     - 2.4
     - 1.1
   * - ring hold devices
     - -116.3
     - 0.3
     - 0.4
     - 0.2
   * - filter resistor
     -
     - 0.9
     - 1.0
     - 0.8
   * - pump
     -
     - 0.7
     - 0.8
     - 0.8

The largest single sources at tt are the bias generator's nbias diode
(xbias.xdiode_n, 80 ps), its mirror, pbias diode and wide device (26 to 28
ps each), the V-I converter's ntail diode (xvtoi.xndiode, 28 ps), the
degeneration resistor's body (20 ps) and the V-I converter's fixed-current
and ptail reference devices (14 to 15 ps). The bank switches, the buffer and
the divider add less than 0.1 ps. At fast the thermal noise of the last
buffer nfet and of the two always-on run switches of the ring came out
negative and was taken as zero.

Discussion of the first run
---------------------------

The estimate of about 69 ps that the design review of the first loop made for
its ring rested on the same cause. The nbias diode of the beta
multiplier is mirrored into every header and footer at once, and its flicker
noise becomes frequency noise through all three stages. The budget puts the
free-running phase noise 3 dB above that estimate, because it takes the
frequency sensitivity of ntail and ptail from simulation and adds the V-I
converter's own diodes. The figures are far over the specification's 12 ps at
every corner, and no loop gain within the usable window changes that.

Today's V-I converter has no low-pass on nbias. Leaving the bias generator
out, which is the limit of a perfect filter, still leaves 30 to 37 ps. The V-I
converter's ntail and ptail diodes and its fixed-current device carry most of
that. They have 0.5 to 6 um^2 of gate, under the 8 um^2 that the V-I
converter's budget asks for.

The ring's own devices give -92.2, -93.5 and -90.0 dBc/Hz at 1 MHz at tt,
slow and fast, inside the ring budget of -90 dBc/Hz at tt and -88 dBc/Hz at
slow, and 3.2 to 3.8 ps of jitter. The inverters are 1.1 to 2.4 ps of that,
and their gate length is the only length that the choice between 0.15 um and
twice it would move. The budget therefore does not need the ring inverters at
twice the minimum length, and the minimum length of 0.15 um can stay. The
headers and footers, already longer, are the larger part of the ring's own
noise. The design must first lower the bias and V-I converter noise by
filtering and larger gate areas, and the budget must then be run again on
the resized circuits.

The measured pump current follows vdd over R, so with the tt code table the
loop gain at N = 24 is 0.83 at slow and 1.76 at fast, outside the usable
window of 0.9 to 1.4. The margin from these equations is still 56.7 degrees
at fast.

Limits of the estimate
----------------------

- The detector's and divider's own noise and the reference's phase noise are
  not included.
- The cycle is sampled at 16 quasi-static states. Internal nodes of the
  stages settle to their DC values at each state rather than following the
  transient.
- Flicker noise reaches the phase only through the mean of the effective ISF.
- The free-running L(f) of today's circuits reaches -8 dBc/Hz at 10 kHz,
  where the small-angle form is rough for the free-running oscillator. The
  closed-loop output there is -87 dBc/Hz, where the form holds.
- A tt run with kicks of 1.5 fC in place of 3 fC (`cd benches && python3 -m
  pllbench.jitter --corner tt --kick-fc 1.5` at aabd25d) gave Gamma_rms of
  2.565 against 2.567 and the same ring devices' L at 1 MHz within 0.02 dB,
  so the kicks lie inside the linear range.
- At tt the mean ISF from the kicks and from a steady current into p0 are
  both under 0.3 % of the rms ISF and differ in sign, which is the
  resolution of the kick run. At slow they agree within 9 % and at fast
  within 7 %.
