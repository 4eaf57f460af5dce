"""risa_ladder: the core's four ladder segments in one row at the slice pitch, a dummy at each end."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_logic_row as row  # noqa: E402
from devices import box, label, via_stack  # noqa: E402

PITCH = 26.0
SLICES = [14, 15, 16, 17]

# shared guard ring (um), at the offsets of Magic's own ring around one segment
RING_WIDTH = 0.17
RING_GAP = 0.565
PSDM_MARGIN = 0.21
NPC_MARGIN = 0.095
LICON = 0.17
LICON_PITCH = 0.34
LICON_CORNER = 0.56
TIE_PITCH = 2.6
RAIL_WIDTH = 2 * PSDM_MARGIN

PSDM = (94, 20)

# The ring's implant starts at the cell's edge. Each segment is centred in its column,
# so the first column starts inside the ring, (26 - 25.66) / 2 um left of the first poly.
POLY_START = PSDM_MARGIN + RING_GAP


def segment_variant():
    sizes = row.read_sizes("risa_midscale")
    segments = {sizes[f"xs{slice_}_xsegment"] for slice_ in SLICES}
    if len(segments) != 1:
        raise ValueError(f"ladder segments differ in size: {segments}")
    segment = segments.pop()
    # no ring of its own; the row shares one
    return devices.device(segment.kind, segment.w, segment.l, guard=0)


def ring_side(cell, x1, y1, x2, y2):
    """One side of the p-tap ring: tap and li1 along the centre line, licons clear of the corners."""
    half = RING_WIDTH / 2
    box(cell, "tap", x1 - half, y1 - half, x2 + half, y2 + half)
    box(cell, "li1", x1 - half, y1 - half, x2 + half, y2 + half)
    along_x = (x2 - x1) > (y2 - y1)
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 2 * LICON_CORNER - LICON) / LICON_PITCH) + 1
    start = (length - (count - 1) * LICON_PITCH) / 2
    for index in range(count):
        offset = round(start + index * LICON_PITCH, 3)
        x = x1 + offset if along_x else x1
        y = y1 if along_x else y1 + offset
        box(cell, "licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)


def draw_ladder(layout, name="risa_ladder"):
    """Draw the ladder row into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)
    variant = segment_variant()

    # segments, laid horizontally at the slice pitch
    pieces = []
    for column in range(len(SLICES) + 2):
        pins = devices.place(cell, variant, POLY_START + column * PITCH, POLY_START, "r90")
        heads = sorted(pins["end1"] + pins["end2"], key=lambda pin: pin.box.center().x)
        pieces.append((pins["outline"][0].box, heads[0], heads[-1]))
    first, last = pieces[0][0], pieces[-1][0]

    # npc and psdm filled across the joints
    # Each segment's implants stop short of its neighbour's by less than their spacing
    # rules (npc.2, psdm.1), so one box of each covers the whole row.
    box(cell, "npc", first.left - NPC_MARGIN, first.bottom - NPC_MARGIN, last.right + NPC_MARGIN,
        last.top + NPC_MARGIN)
    # the ring's centre line
    ring = db.DBox(first.left - RING_GAP, first.bottom - RING_GAP, last.right + RING_GAP, last.top + RING_GAP)
    implant = db.DBox(ring.left - PSDM_MARGIN, ring.bottom - PSDM_MARGIN, ring.right + PSDM_MARGIN,
                      ring.top + PSDM_MARGIN)
    cell.shapes(layout.layer(*PSDM)).insert(implant)

    # shared guard ring
    ring_side(cell, ring.left, ring.bottom, ring.right, ring.bottom)
    ring_side(cell, ring.left, ring.top, ring.right, ring.top)
    ring_side(cell, ring.left, ring.bottom, ring.left, ring.top)
    ring_side(cell, ring.right, ring.bottom, ring.right, ring.top)

    # vss rails on both long sides of the ring
    width = implant.right
    for y in [ring.bottom, ring.top]:
        box(cell, "met2", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
        count = int((ring.width() - 2 * TIE_PITCH) / TIE_PITCH) + 1
        for index in range(count):
            via_stack(cell, ring.left + TIE_PITCH * (index + 1), y, "li1", "met2")
    label(cell, "met2", "vss", width / 2, ring.bottom)

    # dummies, both heads to the ring
    for _, left_head, right_head in [pieces[0], pieces[-1]]:
        for head in [left_head, right_head]:
            x = round(head.box.center().x / 0.01) * 0.01
            via_stack(cell, x, ring.bottom, "li1", "met1")
            box(cell, "met1", x - 0.25, ring.bottom, x + 0.25, head.box.top)

    # heads that share a tap, strapped in met1
    segments = pieces[1:-1]
    for slice_, ((_, _, right), (_, left, _)) in zip(SLICES, zip(segments, segments[1:])):
        strap = box(cell, "met1", right.box.left, right.box.bottom, left.box.right, left.box.top)
        label(cell, "met1", f"tap{slice_}", strap.center().x, strap.center().y)
    devices.label_pin(cell, segments[0][1], f"tap{SLICES[0] - 1}")
    devices.label_pin(cell, segments[-1][2], f"tap{SLICES[-1]}")
    return cell


def main():
    devices.build([segment_variant()])
    layout = devices.new_layout()
    cell = draw_ladder(layout)
    row.write(layout, cell, "risa_ladder")


if __name__ == "__main__":
    main()
