# Layout

The mid-scale core risa_midscale is drawn with klayout.db scripts under layout/. Magic's own
sky130 device generators draw every transistor, resistor and capacitor, because the kit's KLayout
PCell library does not work on our machines. `layout/devices.py` runs Magic once in batch, keeps
one GDS per device size in build/layout/devices/, and places those devices into our cells. Each
placement returns the device's terminals (gate, drain, source and body of a MOSFET, the two ends and
body of a resistor, the plates of a MIM capacitor) as metal boxes, so a block script wires to them
on its own grid with the path, via-stack and label helpers of the same module.

A MOSFET is given with its finger width and finger count, as in Magic (`w 5 nf 4` is a 20 um
device). A generator option such as `guard=0` leaves the guard ring out where a row of devices shares
one. Every gate row of a MOSFET needs a met1 strap or a wire, because a lone gate pad is under met1's
minimum area.

## Device checks

Every device size of risa_midscale is drawn alone in its own top cell and checked for DRC in both
decks and for LVS against a one-device schematic in tests/cases/devices/:

    make layout-devices     # 16 device cells
    make layout-sampler     # risa_sampler against its flattened schematic

## Slice column

The four slices of risa_midscale sit side by side at a pitch of 26 um. Each slice is one column,
from bottom to top:

| Row | Contents | Height (um) |
|---|---|---|
| ladder | one res_high_po segment (1.41 x 21.5 um), laid horizontally | 1.4 plus a shared guard ring |
| samplers | the vin and tap samplers side by side, 13 um each | 18.54 |
| comparator | input pair in two common-centroid rows (ABBA over BAAB, four 5 um fingers a device, a dummy at each row end), then latch, reset and buffers | to be drawn |
| logic | set and reset inverters, thermometer latch, multiplexer | to be drawn |

We chose 26 um because two things must fit it. A ladder segment without its own guard ring is
25.66 um long, and all segments form one row with a dummy segment at each end. At 26 um the heads
of neighbouring segments are 0.34 um apart, and since they are on the same tap net they are strapped
in met1. A trial row of three segments passed Magic's rules and failed KLayout only on npc.2 and
psdm.1 across each joint, so the ladder script must fill npc and psdm between the heads. Two
samplers also fill the pitch exactly, and a common-centroid input pair of two rows of six
2.79 um fingers is about 17 um wide, which leaves room for the comparator's well ties.

The sampler's rails (vss, track, track_b, vdd on met2) run across its full width at fixed
heights, so the samplers of every slice abut into continuous rails. Three samplers placed at 13 um
passed DRC in both decks. The vin and tap samplers are identical and are placed in the same
orientation, never mirrored, so both comparator inputs see the same routing.

## risa_sampler

The sampler is 13.0 x 18.54 um. The series resistor lies across the bottom with `in` at its left
end, the transmission gate (pfet left, nfet right) sits above it, and the hold capacitor takes the
top 10.4 um. The output leaves the drains on a met1 bar and climbs a via stack to the capacitor's
top plate on met4 (`out`). The stack stays 1.34 um clear of the MIM layer (capm.11), and the bottom
plate reaches the upper vss rail through a met3 tab below the plate.

| Port | Layer | Place |
|---|---|---|
| in | met1 | series resistor, left end |
| out | met4 | hold capacitor top plate |
| track | met2 | rail at y = 3.0 um |
| track_b | met2 | rail at y = 3.6 um |
| vdd | met2 | rail at y = 4.4 um, on the pfet's well ring |
| vss | met2 | rail at y = 0.5 um, on the resistor's guard ring |
