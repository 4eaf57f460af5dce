"""risa_ladder: ladder row pieces, one segment a 26 um column, and the end columns with their dummies."""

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
RING_BOTTOM = PSDM_MARGIN

# A segment of l = 21.5 um is 25.66 um long with its heads. Centred in its column,
# 0.17 um from either edge, it keeps its heads 0.34 um from the neighbour's, and the
# two rpm markers overlap. A shorter one is centred too, and a longer one refused.
SEGMENT_LENGTH = 25.66
POLY_INSET = (PITCH - SEGMENT_LENGTH) / 2
# An end column reaches from the outer side of the ring's implant to the first slice.
END_WIDTH = round(PSDM_MARGIN + RING_GAP + SEGMENT_LENGTH + POLY_INSET, 3)

# The met1 stubs that join neighbouring heads at the column edge
STUB_HEIGHT = 0.5

PSDM = (94, 20)


class Rows:
    """Heights of the ladder row, set by the widest segment that any column holds."""

    def __init__(self, width):
        self.width = width
        self.ring_bottom = RING_BOTTOM
        self.ring_top = round(RING_BOTTOM + 2 * RING_GAP + width, 3)
        self.centre = round(RING_BOTTOM + RING_GAP + width / 2, 3)
        self.top = round(self.ring_top + PSDM_MARGIN, 3)


def segment(size):
    """A segment's device, without a ring of its own; the row shares one."""
    return devices.device(size.kind, size.w, size.l, guard=0)


def ring_side(cell, x1, y1, x2, y2, first=None, last=None, ends=(True, True)):
    """One side of the p-tap ring: tap and li1 along the centre line, licons from first to last.

    ends says which ends reach half the ring's width past their point, as at a corner. An end
    that meets the next column stops on its edge instead.
    """
    half = RING_WIDTH / 2
    along_x = (x2 - x1) > (y2 - y1)
    low = half if ends[0] else 0.0
    high = half if ends[1] else 0.0
    if along_x:
        shape = (x1 - low, y1 - half, x2 + high, y2 + half)
    else:
        shape = (x1 - half, y1 - low, x2 + half, y2 + high)
    box(cell, "tap", *shape)
    box(cell, "li1", *shape)
    start, end = (x1, x2) if along_x else (y1, y2)
    first = start + LICON_CORNER + LICON / 2 if first is None else first
    last = end - LICON_CORNER - LICON / 2 if last is None else last
    count = int((last - first) / LICON_PITCH + 1e-6) + 1
    offset = (last - first - (count - 1) * LICON_PITCH) / 2
    for index in range(count):
        centre = round(first + offset + index * LICON_PITCH, 3)
        x = centre if along_x else x1
        y = y1 if along_x else centre
        box(cell, "licon", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)


def band(cell, rows, x1, x2, ties, poly=None):
    """Implants, the ring's long sides' rails and their ties from x1 to x2.

    The npc covers poly from poly[0] to poly[1] only (default x1 to x2), since it must stay
    off the ring's own licons.
    """
    layout = cell.layout()
    cell.shapes(layout.layer(*PSDM)).insert(db.DBox(x1, 0, x2, rows.top))
    poly_bottom = rows.centre - rows.width / 2
    left, right = poly or (x1, x2)
    box(cell, "npc", left, poly_bottom - NPC_MARGIN, right, poly_bottom + rows.width + NPC_MARGIN)
    for y in [rows.ring_bottom, rows.ring_top]:
        box(cell, "met2", x1, y - RAIL_WIDTH / 2, x2, y + RAIL_WIDTH / 2)
        for x in ties:
            via_stack(cell, x, y, "li1", "met2")


def place_segment(cell, variant, rows, x):
    """One segment centred on the row, its poly from x on for SEGMENT_LENGTH; returns its two heads."""
    master = devices.master(cell.layout(), variant)
    length = devices.terminals(master, variant)["outline"][0].box.height()
    if length > SEGMENT_LENGTH + 1e-6:
        raise ValueError(f"{variant.name} is {length:g} um long, the column takes {SEGMENT_LENGTH:g} um")
    x = round(x + (SEGMENT_LENGTH - length) / 2, 3)
    pins = devices.place(cell, variant, x, rows.centre - variant.w / 2, "r90")
    heads = sorted(pins["end1"] + pins["end2"], key=lambda pin: pin.box.center().x)
    return heads[0], heads[-1]


def draw_segment(layout, variant, rows, name=None):
    """One column of the ladder row: the segment, below at the left edge and tap at the right edge.

    The ring's long sides, the implants and the vss rails run the full width, so columns
    abut into one row.
    """
    name = name or f"risa_ladder_{variant.name}"
    found = layout.cell(name)
    if found is not None:
        return found
    if variant.w > rows.width + 1e-6:
        raise ValueError(f"{variant.name} is wider than the ladder row's {rows.width:g} um")
    cell = layout.create_cell(name)
    left, right = place_segment(cell, variant, rows, POLY_INSET)

    ties = [round(TIE_PITCH / 2 + index * TIE_PITCH, 3) for index in range(int(PITCH / TIE_PITCH))]
    band(cell, rows, 0, PITCH, ties)
    edge_licon = LICON_PITCH / 2
    for y in [rows.ring_bottom, rows.ring_top]:
        ring_side(cell, 0, y, PITCH, y, edge_licon, PITCH - edge_licon, ends=(False, False))

    # heads to the column edges
    low, high = rows.centre - STUB_HEIGHT / 2, rows.centre + STUB_HEIGHT / 2
    box(cell, "met1", 0, low, left.box.right, high)
    box(cell, "met1", right.box.left, low, PITCH, high)
    label(cell, "met1", "below", 0.1, rows.centre)
    label(cell, "met1", "tap", PITCH - 0.1, rows.centre)
    label(cell, "met2", "vss", PITCH / 2, rows.ring_bottom)
    return cell


def draw_end(layout, variant, rows, side, name=None):
    """An end column: a dummy segment with both heads on the ring, and the ring's closing side.

    side is the side of the array that the column ends, left or right. The column is
    END_WIDTH wide, and its inner edge meets the first or last slice.
    """
    name = name or f"risa_ladder_end_{side}_{variant.name}"
    found = layout.cell(name)
    if found is not None:
        return found
    cell = layout.create_cell(name)
    if side == "left":
        ring_x = PSDM_MARGIN
        inner = END_WIDTH
        poly_x = ring_x + RING_GAP
    else:
        ring_x = END_WIDTH - PSDM_MARGIN
        inner = 0.0
        poly_x = POLY_INSET
    heads = place_segment(cell, variant, rows, poly_x)
    head_x = [round(head.box.center().x / 0.01) * 0.01 for head in heads]
    outer = 0.0 if side == "left" else END_WIDTH
    poly = (poly_x - NPC_MARGIN, inner) if side == "left" else (inner, poly_x + SEGMENT_LENGTH + NPC_MARGIN)

    # ties on the slices' own pitch from the inner edge, clear of the corners
    steps = [round(TIE_PITCH / 2 + index * TIE_PITCH, 3) for index in range(int(END_WIDTH / TIE_PITCH))]
    ties = [round(inner - step, 3) if side == "left" else step for step in steps]
    ties = [x for x in ties if abs(x - ring_x) >= TIE_PITCH / 2 and min(abs(x - head) for head in head_x) > 1.0]
    band(cell, rows, min(outer, inner), max(outer, inner), ties, poly)

    # ring: long sides from the corner to the inner edge, and the closing side
    edge_licon = LICON_PITCH / 2
    for y in [rows.ring_bottom, rows.ring_top]:
        if side == "left":
            ring_side(cell, ring_x, y, inner, y, last=inner - edge_licon, ends=(True, False))
        else:
            ring_side(cell, inner, y, ring_x, y, first=inner + edge_licon, ends=(False, True))
    ring_side(cell, ring_x, rows.ring_bottom, ring_x, rows.ring_top)

    # dummy: both heads to the ring
    for head, x in zip(heads, head_x):
        via_stack(cell, x, rows.ring_bottom, "li1", "met1")
        box(cell, "met1", x - 0.25, rows.ring_bottom, x + 0.25, head.box.top)
    label(cell, "met2", "vss", END_WIDTH / 2, rows.ring_bottom)
    return cell


def insert(top, cell, x, y=0.0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DTrans(x, y))))


def port(top, layer, text, x, y, size=0.2):
    """A label on a small pad of its metal in the top cell, over a child's own metal."""
    box(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    label(top, layer, text, x, y)


def draw_ladder(layout, name="risa_ladder"):
    """The core's ladder row alone: four segments between the two end columns."""
    sizes = row.read_sizes("risa_midscale")
    variants = [segment(row.pick(sizes, f"xs{slice_}_xsegment")) for slice_ in SLICES]
    rows = Rows(max(variant.w for variant in variants))
    cell = layout.create_cell(name)
    insert(cell, draw_end(layout, variants[0], rows, "left"), 0)
    for index, variant in enumerate(variants):
        insert(cell, draw_segment(layout, variant, rows), END_WIDTH + index * PITCH)
    right = END_WIDTH + len(SLICES) * PITCH
    insert(cell, draw_end(layout, variants[-1], rows, "right"), right)

    for index in range(len(SLICES) + 1):
        x = END_WIDTH + index * PITCH
        x = x + 0.1 if index == 0 else x - 0.1
        port(cell, "met1", f"tap{SLICES[0] - 1 + index}", x, rows.centre)
    port(cell, "met2", "vss", right / 2, rows.ring_bottom)
    return cell


def main():
    sizes = row.read_sizes("risa_midscale")
    devices.build([segment(row.pick(sizes, f"xs{slice_}_xsegment")) for slice_ in SLICES])
    layout = devices.new_layout()
    cell = draw_ladder(layout)
    row.write(layout, cell, "risa_ladder")


if __name__ == "__main__":
    main()
