# Layout

Every slice of risa is drawn. The three slice kinds are leaf cells, drawn by klayout.db scripts
under layout/ (one block a file), and two cells are built from them: the mid-scale core
risa_midscale (slices 14 and 15 with PMOS-input comparators, 16 and 17 with NMOS-input ones),
which the offset and decode benches hold in their fixture, and the array risa_array, slices 1 to
31 in one row with the whole ladder, which the converter places. `make layout` writes all of them
to build/layout/ with the netlists they are matched against, and `make layout-plot` redraws the
core's picture and the array's two ends below.

![risa_midscale](risa_midscale_layout.png)

The vrefl end of the array, with the end column and slices 1 to 6:

![risa_array, vrefl end](risa_array_end.png)

The vrefh end, with the right edge of slice 31, the top segment's column and the end column,
where the power-down switch sits above the ladder row:

![risa_array, vrefh end](risa_array_vrefh_end.png)

## Devices

Magic's own sky130 device generators draw every transistor, resistor and capacitor, because the
kit's KLayout PCell library does not work on our machines. `layout/devices.py` runs Magic in batch
for each device size that a block asks for, keeps one GDS per size in build/layout/devices/, and
places those devices into our cells. Each placement returns the device's terminals (gate, drain,
source and body of a MOSFET, the two ends and body of a resistor, the plates of a MIM capacitor)
as metal boxes, so a block script wires to them on its own grid with the path, via-stack and label
helpers of the same module. A MOSFET is given with its finger width and finger count, as in Magic
(`w 5 nf 4` is a 20 um device). Every gate row needs a met1 strap or a wire, because a lone gate
pad is under met1's minimum area.

The block scripts read each device's size from the flattened netlist of their cell, so a size
changed in cells/ only needs `make layout` again. That netlist is written by
`layout/lvs_netlist.py`: the block flattened from cells/ without the wire-load estimates (the
cw_ capacitors) that the schematic slices carry, because a drawing has no ideal capacitor. Inner
nets are named as the extraction names them (x1/n becomes x1_n).

Each device size was drawn alone and matched first, then each block alone. A device of
several fingers is checked with its source fingers joined on one met2 bar and its drain fingers
on another, as the array draws its power-down switch.

    make layout-devices     # 19 device cells, DRC and LVS
    make layout-blocks      # sampler, latch, multiplexer, inverters, ladder, the three comparators

## Floorplan

Each slice kind is a leaf cell of its own (risa_slice_p_low, risa_slice_p and risa_slice_n),
drawn by `layout/risa_slice.py` into build/layout/ and matched alone against its flattened
schematic. A leaf is one 26 um column, 69.03 um high, with its origin at its lower-left corner.
The three kinds put every wire that crosses a column edge at the same height, so any two of them
abut. The core places slices 14 and 15 (risa_slice_p) and 16 and 17 (risa_slice_n) between two
end columns 26.605 um wide, which hold the ladder's dummy segments, close its guard ring and carry
the vdd and vss straps. It is 157.2 x 69.0 um in all (10,852 um2). Each column holds, from the
bottom up:

| Row | Contents |
|---|---|
| ladder | its res_high_po segment (1.41 x 21.5 um), 0.17 um from both column edges, inside the row's shared guard ring |
| samplers | vin and tap samplers side by side, 13 um each, both unmirrored |
| comparator | PMOS (26 x 32.1 um) or NMOS (26 x 18.3 um) StrongARM with its own well and substrate rings |
| logic | output inverters (PMOS slices only, a filler in the NMOS ones), NAND latch and multiplexer, 10.8 um high |
| clocks | clk_p and clk_n on met4, across the column |

Every leaf joins its own supplies. A met4 strap at the left edge (centred at x = 0.365 um)
ties the samplers', the comparator's and the logic row's vdd rails, and one at the right edge
(x = 25.17 um), which rises from the tap sampler's bottom-plate strap, ties the comparator's and
the logic row's vss rails to the samplers'. The ladder's ring rail reaches the samplers' vss on
met1. Both clocks cross every column, because they enter at one end of the array. Each kind drops
from its own clock on the comparator's centre line, and the other clock passes through. clk_n
runs above clk_p, so the NMOS slice's drop passes under clk_p on a short met3 jumper.

The wires below meet at both edges of a leaf (y of the centre and width, in um). The resistor's
rpm marker reaches 0.03 um past either edge and merges with the neighbour's.

| Net | Layer | y | Width | Kinds |
|---|---|---|---|---|
| vss, the ring's long sides | tap and li1 under met2 | 0.21, 2.75 | 0.17 (met2 0.42) | all |
| below (left edge), tap (right edge) | met1 | 1.48 | 0.5 | all |
| vin | met2 | 3.3 | 0.3 | all |
| vss | met2 | 4.6, 10.18 | 0.48, 0.3 | all |
| track, track_b | met2 | 7.1, 7.7 | 0.3 | all |
| vdd | met2 | 8.5 | 0.3 | all |
| vdd, vss of the comparator | met2 | 24.33, 55.94 | 0.48 | PMOS |
| clk_p, the comparator's own track | met3 | 46.77 | 0.34 | PMOS |
| vss, vdd of the comparator | met2 | 25.06, 42.855 | 0.48, 0.51 | NMOS |
| vss and clk_n inside the comparator | met2 | 37.53, 38.13 | 0.3 | NMOS |
| vss of the logic row | met2 | 57.28 | 0.48 | all |
| t, tb (left edge) meet sel, selb (right edge) | met3 | 61.58, 62.28 | 0.34 | all |
| nwell of the logic row | nwell | 64.615 to 67.645 | | all |
| vdd of the logic row | met2 | 67.38 | 0.48 | all |
| clk_p, clk_n | met4 | 68.13, 68.83 | 0.4 | all |

Every port is labelled on metal in the leaf's top cell:

| Port | Layer | x, y (um) |
|---|---|---|
| below, tap | met1 | 0.1, 1.48 and 25.9, 1.48 |
| vin | met2 | 0.2, 3.3 |
| track, track_b | met2 | 0.2, 7.1 and 0.2, 7.7 |
| vss, vdd | met2 | 0.2, 57.28 and 0.2, 67.38 |
| t, tb | met3 | 0.2, 61.58 and 0.2, 62.28 |
| sel, selb | met3 | 25.8, 61.58 and 25.8, 62.28 |
| onehot | met3 | 22.59, 67.38, at the top of the multiplexer |
| clk_p (PMOS kinds) or clk_n (NMOS) | met4 | 0.2, 68.13 or 0.2, 68.83 |

`$PYTHON_EXE layout/risa_slice.py --interface` prints what each kind has at its edges and
stops if the two edges of a kind differ. The heights follow the widest segment of the three
kinds and the PMOS comparator, so a size changed in cells/ moves them in every kind alike.

## Matching

- The vin and tap samplers of a slice are identical and placed in the same orientation, and both
  sampler inputs climb the same riser, so both comparator inputs see the same routing. The hold
  nodes drop straight on met4 from the capacitor plates to the comparator inputs, equally long
  and mirrored about the column's centre, and nothing else runs between them.
- Each input pair is common-centroid, ABBA over BAAB, with a dummy finger at each row end. The
  PMOS dummies sit on their own diffusion with gate, drain and source on vdd, and the NMOS ones on
  vss, so they load neither drain. Everything else in a comparator is mirrored about its centre
  line, so dp/dm, latchp/latchm and outp/outm see equal wiring (extracted: within 0.1 fF).
- clk_p and clk_n run along the top edge on met4 and drop on each comparator's axis of symmetry
  to its clock track, above the hold nodes and at least 4 um from any plus or minus wire.
- The four ladder segments are one row with a dummy segment at each end, strapped in met1 where
  neighbours share a tap.

A first assembly tied each PMOS dummy's gate to the neighbouring drain, which LVS accepts because
it drops a device whose three terminals share one net. The extracted slices 14 and 15 then
settled their 1-of-N lines in up to 77 ns at slow_cold against 22 ns on the schematic (decode
bench of `signoff/risa_midscale.toml`), because each dummy hung a 12.5 um2 gate on dp or dm. The
dummies now have their own diffusion.

## The array

`layout/risa_array.py` reads which slice kind sits in each column from cells/risa_array.spice
(slices 1 to 13 risa_slice_p_low, 14 and 15 risa_slice_p, 16 to 31 risa_slice_n) and tiles the
leaves by abutment between two end columns. The left one holds a dummy segment and the vrefl
pin; on the right a 26 um column holds the top segment and an end column its dummy and the vrefh
pin, so the 32 segments form one continuous res_high_po row with a dummy at each end. vin,
track, track_b, clk_n and clk_p run the whole length on the leaves' own tracks and leave at the
vrefl end, beside which the clock buffer will sit. The hold nets stay below the comparators,
shielded from the clocks above as in every leaf. onehot1 to onehot31 climb on met3 to the top
edge, and slice 31's select is tied low in the right end column. The PMOS comparators' rails join
each other by abutment and the NMOS ones too, and the end columns' met3 straps take every rail of
the first and last slice. Every port is labelled on metal at the array's edge.

The power-down switch is centred in the vrefh end column, above the ladder row. It is the
schematic's pfet_01v8_lvt of 48 um and l = 0.35 um, drawn as eight fingers of 6 um in its own
n-tap ring, with the source fingers joined on a met2 bar near their lower end and the drain
fingers on one near their upper end. vrefh enters at the right edge on met2 at the ladder's
height (y = 1.48 um) and climbs a met3 riser to the source bar. The drain bar runs left to the
top segment's outer head and drops onto it on a second riser, so that head is ladder_top, and
with the switch off every tap rests at vrefl. Both risers cross the ladder row's rails on met3.
The gate strap runs out on met2 to the pd pin at the right edge (y = 11.61 um, about 10 um of
wire), and the ring takes vdd from slice 31's vdd rail at y = 8.5 um, which runs on past the
right vdd strap.

The switch fits in the end column, so the array stays 885.2 x 69.0 um (61,106 um2). It is DRC
clean in the kit's KLayout deck and in Magic's full rules, LVS matches its 1302 devices and 41
ports, and its extraction holds 6,968 fF of wiring capacitance, 6.6 fF of it on pd
(`signoff run signoff/risa_array.toml --only drc,lvs,pex`, working tree of commit d509e83).
The configuration's own row is a staircase over every code on the full extraction, with pd tied
low. At typical all 32 conversions raised the right line, and the slowest 1-of-N line was
valid 12.9 ns after the sampling edge
(`signoff sim signoff/risa_array.toml staircase --corner typical -j 1`, the same working tree).

The array's extraction less the sum over its 31 leaves gives the wiring that the converter's
netlist carries as estimates (cells/risa_adc.spice): 3.7 fF on vin, 3.4 fF on track, 4.6 fF on
track_b, and on the clocks 67.9 fF (clk_n) and 78.4 fF (clk_p), of which about 45 fF is the two
clocks coupling to each other along the array (`signoff extract` of risa_array and of the three
slice kinds, commit 3326fc2). The wiring from the clock buffer to the array is not drawn yet.

## The extractions are what the benches simulate

No cell file includes another, every block is listed in `signoff/risa.toml`, and the three slice
kinds and the core have layout keys there, so signoff puts their extractions in the decks and
leaves the schematics out. The converter (cells/risa_adc.spice) places the array, which places
31 leaves, so every slice of the ramp, kick and model runs is an extraction; the offset and
decode fixture holds the extracted core and the extracted slices 1 and 31. The netlists that the
layouts are matched against are flat and define no child cell, so no copy of a slice from cells/
can stand in for them. A run shows it:

- In each run folder's cells.spice the definitions of risa_slice_p_low, risa_slice_p,
  risa_slice_n and risa_midscale start with "extracted by Magic" and carry the wiring capacitors
  that only the extraction has, and inner nets named as flattened (xcomparator_dp). What stays a
  schematic is listed at the end of each run ("Schematic of risa_clock, risa_encoder" and the
  logic's standard cells in the ramp and kick, the fixture's load devices in offset and decode).
- Figures move with the drawing: the decision time at slow_cold went from 28.8 ns with only the
  core drawn to 29.9 ns with every slice drawn and the array's clock wiring, and the clock
  drivers were widened for it (doc/failures.md). Earlier, onehot_valid at slow_cold was 22.6 ns
  on the schematic core and 77 ns on the first extraction of the core.

## Planted layout fault

`tests/cases/layout_missing_via.patch` leaves out the via stack between an NMOS comparator's tail
switch and the riser to its input pair. `signoff/risa_midscale.toml` plants it, rebuilds the
layout with `make layout` and expects the core's LVS to fail, which it does with the tail nets of
slices 16 and 17 unmatched.

Two circuit faults reach the drawing the same way, since the block scripts read their cells'
netlists. `tests/cases/multiplexer_polarity.patch` swaps the select polarity in
cells/risa_mux.spice, and `layout/risa_mux.py` routes each gate to the track of the net that the
netlist gives it, so every drawn multiplexer follows (a patched copy still passes DRC and LVS, and
decode at slow_cold reads 1000 ns on lines 14 to 17). `tests/cases/ladder_segment_narrow.patch`
draws the NMOS slices' segment at w = 0.69 um; it fits the column, because the contact heads do
not depend on the width, and the extraction carries its resistance.
