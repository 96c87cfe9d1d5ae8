Ring and bank layout
====================

pll_ring and pll_bank are drawn in Magic from the kit's device generators
by layout/pll_ring.tcl and layout/pll_bank.tcl. ``make layout`` runs both
scripts, writes build/gds/, and runs ``signoff extract signoff/ring.toml``
for each cell, which matches the layout against its schematic and writes the
netlist with capacitance to build/extracted/. Every bench that simulates the
oscillator group takes the ring and the banks from these netlists. No GDS or
extraction is committed.

.. image:: ring_layout.png
   :width: 60 %

The picture shows the ring with a bank above each stage, as pll_osc
places them (``$PYTHON_EXE layout/plot_layout.py``, from the GDS of make
layout). The banks abut the ring, so the bank's node label meets the ring's
stage output label and pll_osc adds no wire between them.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Contents
   * - pll_ring
     - 51.5 × 33.2
     - three identical 17 µm stage columns; from the bottom, vss rail and
       ptap row, fixed and tuning footers, xdown beside xrun, the ring
       track band, xup with xhold, fixed and tuning headers, vdd rail and
       ntap row
   * - pll_bank
     - 16.8 × 32.55
     - cap4 at the bottom, cap3 beside the cap1 and cap0 stack, cap2 at the
       top; switches 4 and 3 in a column beside their plates, switches 2 to
       0 and the five ties in rows above the capacitors

The three ring nodes run on metal3 tracks of equal length, interleaved with
vss and vdd shields (from the bottom vss, p2, vdd, p1, vss, p0, vdd) on a
0.9 µm pitch, so every node has the same neighbours. Each stage's output and
input stubs are the same in every column, and a metal3 riser takes each node
to its label at the top edge of its own column. The bias lines run across
the whole width on metal2 and are labelled at the left edge.

The inverter and stop devices were re-fingered to fit the column with the
same total width and length: xup as 24 fingers of 3.75 µm, xdown as 10 of
3.5 µm and xrun as 10 of 4.59 µm. The schematic carries the drawn finger
counts and junction areas. The generator's metal1 covers only the end of
each xup, xdown and xrun strip next to its own strap, which keeps node metal
off the neighbouring header and footer strips. The rest of each strip
conducts in local interconnect, whose resistance the capacitance-only
extraction leaves out.

In the bank the MIM bottom plate (metal3) is on the switch side and the top
plates join the node on metal4. The node label is at the bottom edge,
centred at x = 8.6 µm, under the ring's stage output label. The generator
adds a metal4 contact strip to each bottom plate, which is left unconnected
on cap4 and cap3.

Wells and substrate are tied inside both cells. In the ring the farthest
pfet diffusion is about 13.7 µm from the ntap row and the farthest nfet
about 10.8 µm from the ptap row. Neither DRC deck flags this distance.

Wiring capacitance
------------------

Figures are summed from build/extracted/ of make layout on the drawn cells
of commit 7ee5f77 (extracted, capacitance only). The schematic carried 22, 20 and 26 fF on
p0, p1 and p2 until the ring was drawn, estimated as 110, 100 and 130 µm of
metal2 at 0.2 fF/µm.

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate (fF)
     - Extracted (fF)
     - To vdd and vss (fF)
   * - p0
     - 22
     - 37.0
     - 14.9
   * - p1
     - 20
     - 36.9
     - 15.0
   * - p2
     - 26
     - 37.1
     - 15.0
   * - bank node
     - none
     - 31.3
     - 3.2

The three ring nodes agree within 0.6 %. Of each node's 37 fF, 7.5 fF goes
to its own stage's header node and about 3.4 fF to each of the other two
ring nodes. The first clean drawing had about 53.5 fF a node, and the
partial strip metal and shorter tracks brought it to 37 fF. Most of the bank
node's 31.3 fF is edge coupling to its own bottom plates (12.4 fF to d4,
7.6 fF to d3), in parallel with each capacitor. Each bottom plate also
carries 1.4 to 8.7 fF to vss, which the tie puts on the node when its band
bit is off.

Magic extracts every finger as a device of its own, so the drawn ring has
255 transistors against the 24 of its schematic. The benches include the
extraction with the parallel fingers of each transistor merged into one
instance with m set, keeping the sums of the junction areas and perimeters
of each net (build/extracted/merged, and the merged copy of the cells that
sign-off hands over). The ring then has 24 instances again. On the tuning
deck of band 4 at vcal and tt on commit 7936677 the merged ring runs at
1.2550694 GHz against 1.2550701 GHz unmerged, in 1.97 s of CPU against
5.48 s. The drawn-ring
bench of signoff/ring.toml simulates the extraction as it is.

Extracted over schematic frequency
----------------------------------

The range_high_drawn bench (benches/ring_drawn.sp) biases the ring and its
three banks through pll_bias and pll_vtoi and loads p0 with pll_buffer,
200 fF and pll_div2. It prints band 31 and band 0 at vcal and the highest
frequency of band 0 over the top of the control window. The extracted
figures are in the datasheet's electrical characteristics, rows
range_high_drawn, band_top_at_vcal, band_bottom_at_vcal and
band_top_at_vcal_cold. The same bench run with ``--schematic`` gives the
schematic frequencies, and their ratios are in the records, Drawn ring. The
schematic has carried no ring wire load since the ring was drawn.

At vcal band 0 runs about 26 % slower extracted than on the schematic,
because the ring's own node capacitance is small and the drawn wiring and
the bank's off plates add to it. Band 31 loses about 9 % on top of its
1.3 pF or so of bank capacitance.

Re-centring
-----------

On the drawn cells with the fixed sinks at W = 125 µm, band 0 at vcal at
ss, 1.71 V, −40 °C was 1.188 GHz against the 1.2 GHz of band_top_at_vcal_cold
(vco bench at slow, ``signoff sim signoff/pll.toml vco --corner slow``), and
1.255 GHz at slow. Both fixed sinks were widened to W = 136 µm, which raises
the fixed share of the ring current by 9 %. The tuning share, the bank and
the ring are unchanged. The pump code table was made again from the
extracted oscillator (``make icp-table``).

Checks
------

signoff/ring.toml signs both cells: zero errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, and range_high_drawn at tt, slow and
fast. Its planted fault, tests/faults/bank_switch_width.patch, draws bank
switch 3 at 5.6 µm instead of 5.71 µm with its wiring intact, and LVS must
report the size.
