Jitter budget
=============

The random jitter of clk_out at 1.2 GHz is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
budget combines the ring's simulated impulse sensitivity with the device
noise that .noise gives at the bias points of the ring's cycle. The result is
shaped by the loop's transfer and integrated from 10 kHz to 25 MHz. The
model bench runs the budget at every corner on the extracted ring and banks,
and its figure is the datasheet's electrical characteristics, row jitter.

Method
------

The budget is built by benches/pllbench/jitter.py, which runs the decks and
hands their results to model/jitter.py and model/loop_equations.py. Each deck
holds pll_osc with its own pll_bias, the core's wire loads on nbias and run,
pll_div2 on clk_out and the 200 fF output load. vctrl is held at the lock
voltage for 1.2 GHz of the band that pll_ctrl's search picks, and the pump
runs at the code that its gain calibration sets on that band. Inside the
model bench both come from the logic's cold start around the model. Run
alone, the budget takes them from the Python copy of the search and the
calibration (benches/pllbench/calibration.py) on the oscillator bench's runs
of the raced bands at vcal and of the chosen band at vedge_lo and vedge_hi.
The lock voltage is refined on the budget's own deck to within 0.1 % of 1.2
GHz.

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
       the lock voltage, run for 40 cycles. They give the frequency per
       volt on each gate line, the oscillator gain K, and a check of the
       mean ISF.
   * - device noise
     - 16 states of the cycle, evenly spread, with p0, p1 and p2 forced by
       voltage sources to their transient values. The copy's run is high at
       the operating point, as in operation. At each state .noise (KLU off)
       gives the noise current into each forced node and the frequency noise
       carried by the four gate lines, device by device, from 10 kHz to 100
       MHz. An AC run gives the capacitance of p0 at each state.
   * - pump
     - pll_cp with pll_bias, pll_cp_amp and pll_filter, its output held at
       the lock voltage with the loop's pump code. A DC run with up alone
       gives Icp, and .noise with up and dn both high gives the output
       current noise.
   * - filter
     - the admittance of pll_filter at 1 kHz, 400 kHz and 1 GHz, which gives
       R, C1 and C2 at the corner.

The model bench shortens the first two runs to 20 kicks three periods apart
and a sensitivity run of 10 cycles, to save CPU in sign-off.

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
Icp of the loop's pump code, the fitted filter and
the measured K. Both sides of the pump are on only for the detector's reset
pulse, taken as 300 ps, the top of its row. The pump's white noise is scaled
by that duty of 1.5 % and its flicker noise by the duty squared. The rms
jitter is the square root of twice the integral of L(f) over 10 kHz to 25
MHz, divided by 2 pi times the carrier.

A transistor whose thermal noise comes out of the model negative (ngspice
prints it as not a number) has that component taken as zero. The budget
lists such devices.

Shares
------

The budget integrates each group of sources alone through the same loop:
the V-I converter, the bias generator, the ring's headers, footers and run
switches, the ring's inverters, the filter resistor and the pump. The shares
add as squares to the rms jitter. The pmos lines have a negative gain,
because a higher gate voltage lowers the current. The budget also gives the
eight largest single devices, and the jitter with the loop gain set to 0.9,
1.15 and 1.4. The per-source figures of the latest run at each corner are in
the records, Jitter budget.

Limits of the estimate
----------------------

- The detector's and divider's own noise and the reference's phase noise are
  not included.
- The cycle is sampled at 16 quasi-static states. Internal nodes of the
  stages settle to their DC values at each state rather than following the
  transient.
- Flicker noise reaches the phase only through the mean of the effective ISF.
- In the runs of ec14384 the free-running L(f) reached -17 to -22 dBc/Hz
  at 10 kHz, where the small-angle form is rough for the free-running
  oscillator. The closed-loop output there was -96 to -101 dBc/Hz, where the
  form holds.
- A tt run with kicks of 1.5 fC in place of 3 fC (`cd benches && python3 -m
  pllbench.jitter --corner tt --kick-fc 1.5` at aabd25d) gave Gamma_rms of
  2.565 against 2.567 and the same ring devices' L at 1 MHz within 0.02 dB,
  so the kicks lie inside the linear range. It was not repeated on the split
  tail, whose p0 carries about three times that capacitance, so the same kick
  is a smaller step there.
- At tt the mean ISF from the kicks and from a steady current into p0 are
  0.4 % and 0.7 % of the rms ISF with the same sign, which is the resolution
  of the kick run. At slow they agree within 0.3 % and at fast within 4 %.
