"""risa_comparator_p and risa_comparator_p_low: PMOS-input StrongARM comparators, 26 um wide, sized from their LVS netlists."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import Pin, box, device, label, path, via_stack  # noqa: E402

NAME = "risa_comparator_p"
LOW = "risa_comparator_p_low"

WIDTH = 26.0
CENTRE = WIDTH / 2

# spacing (um)
# Neighbouring guard rings of one implant sit 0.8 um apart centre to centre, so
# their select implants (0.21 um past the centre line) keep nsdm.1 and psdm.1.
RING_GAP = 0.8
# Each well edge keeps half the nwell spacing from the block edge, so that two
# PMOS comparators abut side by side.
WELL_MARGIN = 1.27 / 2
WELL_ENCLOSURE = 0.5
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
STUB_WIDTH = 0.14
RAIL_WIDTH = 0.48
CHANNEL_MARGIN = 0.7
PAIR_BOTTOM = 1.0
FINGERS = 4             # active fingers a pair device, in each of two rows
VDD_DROP_OFFSET = 0.6   # vdd drops beside the dummies, their li1 vias clear of the outer buffer rings
GATE_OFFSET = 0.395     # gate column beside a drain column that has a source column on its far side
JOG_OFFSET = 0.35       # latch jogs either side of the centre line
# The latch reset's clk column runs beside its latch drain column across the channel, so
# it is moved this far past the source strip, away from the drain, for less clk coupling.
RESET_GATE_OFFSET = 0.45
# A latch device wider than this is split into fingers, so that the rows keep their
# height and every variant of the comparator keeps one outline.
LATCH_FINGER = 2.0

GRID = devices.GRID


def grid(value):
    return round(round(value / GRID) * GRID, 3)


def variants(sizes):
    def single(name, nf=1, **options):
        kind, w, l = sizes[name]
        return device(kind, round(w / nf, 3), l, nf, **options)

    for left, right in [("xinp", "xinm"), ("xlatpp", "xlatpm"), ("xlatnp", "xlatnm"), ("xrstop", "xrstom"),
                        ("xrstdp", "xrstdm"), ("xbuf1pp", "xbuf1mp"), ("xbuf1pn", "xbuf1mn"),
                        ("xbuf2pp", "xbuf2mp"), ("xbuf2pn", "xbuf2mn")]:
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} differ in size, so the halves cannot be mirrored")
    # The two resets of a half share one ring side, and the shorter one leaves its
    # contacts off that side. In the left half the latch reset is the outer one.
    drain_taller = sizes["xrstdp"][1] >= sizes["xrstop"][1]

    def latch(name):
        fingers = math.ceil(sizes[name][1] / LATCH_FINGER - 1e-6)
        if fingers > 2:
            raise ValueError(f"{name} needs {fingers} fingers, and a latch column has room for one drain only")
        return single(name, fingers)

    kind, w, l = sizes["xinp"]
    return {
        "pair": device(kind, round(w / FINGERS, 3), l, FINGERS),
        # one finger of the pair's size at each row end, with its own diffusion and ring
        "dummy": device(kind, round(w / FINGERS, 3), l),
        # two fingers put the tail's drain on the centre line
        "tail": single("xtail", 2),
        "latch_p": latch("xlatpp"),
        "latch_n": latch("xlatnp"),
        "reset_latch": single("xrstop", grc=0) if drain_taller else single("xrstop"),
        "reset_drain": single("xrstdp") if drain_taller else single("xrstdp", glc=0),
        "buffer1_p": single("xbuf1pp"),
        "buffer1_n": single("xbuf1pn"),
        "buffer2_p": single("xbuf2pp"),
        "buffer2_n": single("xbuf2pn"),
    }


# wiring helpers
def centre_x(pin):
    return pin.box.center().x


def centre_y(pin):
    return pin.box.center().y


def mirror_x(x):
    return round(2 * CENTRE - x, 3)


def hrail(cell, layer, y, width, x1=0.0, x2=WIDTH):
    return box(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def via1(cell, x, y, across=False):
    """One via with the smallest legal pads: 0.085 um enclosure along the wire, 0.055 um across it."""
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    half_x, half_y = (0.16, 0.13) if across else (0.13, 0.16)
    for layer in ["met1", "met2"]:
        box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def via2(cell, x, y):
    """A via2 on a vertical met2 wire and a met3 track or trunk no wider than TRACK_WIDTH.

    devices.via_stack grows the met3 pad to a 0.49 um square for its minimum area,
    which breaks met3 spacing at a 0.7 um track pitch, so the pads here stay inside the track.
    """
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    half = TRACK_WIDTH / 2
    box(cell, "met3", x - half, y - half, x + half, y + half)


def column(cell, x, y1, y2):
    path(cell, "met2", [(x, y1), (x, y2)], STUB_WIDTH)


def outline(pins):
    return pins["outline"][0].box


def nearest_ring_side(pins, x):
    left = devices.ring_side(pins, "left")
    right = devices.ring_side(pins, "right")
    return left if abs(centre_x(left) - x) < abs(centre_x(right) - x) else right


def tie_to_ring(cell, pins, strip):
    """Join a source strip to its own guard ring through met1 and one mcon."""
    side = nearest_ring_side(pins, centre_x(strip))
    y = grid(centre_y(strip))
    path(cell, "met1", [(centre_x(strip), y), (centre_x(side), y)], 0.23)
    via_stack(cell, centre_x(side), y, "li1", "met1")


def gate_bar(cell, pins, side, reach_x):
    """Strap the gate pads on one side, long enough to carry a via at reach_x."""
    bar = devices.gate_strap(cell, pins, side).box
    left = min(bar.left, reach_x - 0.16)
    right = max(bar.right, reach_x + 0.16)
    bar = box(cell, "met1", left, bar.bottom, right, bar.top)
    return Pin("met1", bar)


def size_of(layout, variant):
    return devices.terminals(devices.master(layout, variant), variant)["outline"][0].box


def local_x(layout, variant, terminal):
    """A terminal strip's centre, measured from the outline's left side, unrotated."""
    pins = devices.terminals(devices.master(layout, variant), variant)
    return pins[terminal][0].box.center().x - pins["outline"][0].box.left


def place_pair_of(cell, variant, left_x, y):
    """One device with its outline's left side at left_x, and its mirror image about the centre line."""
    size = size_of(cell.layout(), variant)
    left = devices.place(cell, variant, grid(left_x), grid(y), "r0")
    right = devices.place(cell, variant, mirror_x(grid(left_x) + size.width()), grid(y), "m90")
    return left, right


# input pair
def pair_row_wiring(cell, pins, tracks):
    """Strips left to right: outer drain, tail, inner drain, tail, outer drain."""
    strips = sorted(pins["source"] + pins["drain"], key=centre_x)
    if len(strips) != FINGERS + 1:
        raise ValueError("the pair row has an unexpected number of strips")

    groups = {"outer": [strips[0], strips[4]], "tail": [strips[1], strips[3]], "inner": [strips[2]]}
    for net, members in groups.items():
        for strip in members:
            via_stack(cell, centre_x(strip), tracks[net], "met1", "met2")
    return strips


def tie_dummy(cell, pins, side, drop_x):
    """Join a dummy's strips and its gate row on one side to the vdd drop beside the pair."""
    ring_y = centre_y(devices.ring_side(pins, side))
    pad = min((p.box for p in pins["gate"]), key=lambda b: abs(b.center().y - ring_y))
    strips = [p.box for p in pins["source"] + pins["drain"]]
    for strip in strips:
        box(cell, "met1", strip.left, min(strip.bottom, pad.bottom), strip.right, max(strip.top, pad.top))
    far = max(strips, key=lambda b: abs(b.center().x - drop_x))
    reach = far.right if far.center().x > drop_x else far.left
    box(cell, "met1", drop_x, pad.bottom, reach, pad.top)
    ring_x = centre_x(nearest_ring_side(pins, drop_x))
    via_stack(cell, ring_x, grid(pad.center().y), "li1", "met1")


def draw_pair(cell, parts, trunk_x):
    """Two rows of the input pair, ABBA over BAAB; returns the rows' tracks, the top and the inputs."""
    layout = cell.layout()
    pair, dummy = parts["pair"], parts["dummy"]
    size = size_of(layout, pair)
    row_height = size.height()
    if abs(size_of(layout, dummy).height() - row_height) > 1e-6:
        raise ValueError("the dummies and the pair differ in height")
    pair_left = grid(CENTRE - size.width() / 2)
    lower = devices.place(cell, pair, pair_left, PAIR_BOTTOM)
    upper = devices.place(cell, pair, pair_left, PAIR_BOTTOM + row_height)
    middle = grid(PAIR_BOTTOM + row_height)

    # dummies
    # Each row end gets a dummy finger of its own, sharing only the ring side with the
    # pair. Gate, source and drain go to vdd, so neither dp nor dm carries its gate or
    # junction, and LVS drops it as shorted.
    dummy_width = size_of(layout, dummy).width()
    left = grid(pair_left - dummy_width)
    drop_x = grid(left - VDD_DROP_OFFSET)
    for y, side in [(PAIR_BOTTOM, "bottom"), (middle, "top")]:
        near, far = place_pair_of(cell, dummy, left, y)
        tie_dummy(cell, near, side, drop_x)
        tie_dummy(cell, far, side, mirror_x(drop_x))
    dp_x, dm_x = trunk_x, mirror_x(trunk_x)

    # drains and tail
    # The plus device (A) takes the outer fingers of the upper row and the inner
    # fingers of the lower one, so the pair is ABBA over BAAB about its centre.
    strips = sorted(lower["source"] + lower["drain"], key=centre_x)
    step = strips[0].box.height() / 3
    offset = strips[0].box.bottom - PAIR_BOTTOM
    # The upper row's rails are the lower row's reflected about the middle ring, and
    # every rail is symmetric about the centre line, so the drain, tail and input
    # rails load dp and dm alike and both trunks cross the same rails.
    lower_tracks = {net: grid(PAIR_BOTTOM + offset + index * step) for net, index in
                    [("tail", 0.5), ("outer", 1.5), ("inner", 2.5)]}
    upper_tracks = {net: grid(2 * middle - y) for net, y in lower_tracks.items()}
    rows = []
    for pins, tracks, outer_x, inner_x in [(lower, lower_tracks, dp_x, dm_x), (upper, upper_tracks, dm_x, dp_x)]:
        row_strips = pair_row_wiring(cell, pins, tracks)
        hrail(cell, "met2", tracks["outer"], 0.3, centre_x(row_strips[0]), centre_x(row_strips[4]))
        hrail(cell, "met2", tracks["tail"], 0.3, centre_x(row_strips[1]), centre_x(row_strips[3]))
        hrail(cell, "met2", tracks["inner"], 0.3, dp_x - 0.2, dm_x + 0.2)
        via2(cell, outer_x, tracks["outer"])
        via2(cell, inner_x, tracks["inner"])
        via2(cell, CENTRE, tracks["tail"])
        rows.append(tracks)

    # input gates
    # Both inputs are taken from the pads beside the middle ring, which keeps them
    # clear of the tail's clock gate above the pair. The plus wiring is the minus
    # wiring turned by 180 degrees about the pair's centre.
    # The input trunks run over the dummies, which are tied to vdd and keep them off
    # the drains. Outside the dummies' rings minus would miss the tap sampler's hold plate.
    plus_x = grid(left + dummy_width / 2)
    minus_x = mirror_x(plus_x)

    def middle_pads(pins):
        pads = [p.box for p in pins["gate"] if abs(p.box.center().y - middle) < 1.0]
        return sorted(pads, key=lambda b: b.left)

    def wire_row(pads, outer_x, inner_x, drop):
        pad_y = grid(pads[0].center().y)
        for pad in [pads[0], pads[3]]:
            via1(cell, grid(pad.center().x), pad_y, across=True)
        hrail(cell, "met2", pad_y, 0.3, plus_x, minus_x)
        via2(cell, outer_x, pad_y)
        box(cell, "met1", pads[1].left, pads[1].bottom, pads[2].right, pads[2].top)
        drop_x = grid(drop.center().x)
        path(cell, "met1", [(drop_x, pad_y), (drop_x, middle)], 0.23)
        via1(cell, drop_x, middle, across=True)
        hrail(cell, "met2", middle, 0.3, drop_x, inner_x)
        via2(cell, inner_x, middle)
        return pad_y

    lower_pads = middle_pads(lower)
    upper_pads = middle_pads(upper)
    wire_row(lower_pads, minus_x, plus_x, lower_pads[1])
    top_y = wire_row(upper_pads, plus_x, minus_x, upper_pads[2])
    for x in [plus_x, minus_x]:
        path(cell, "met3", [(x, TRACK_WIDTH / 2), (x, top_y)], TRACK_WIDTH)

    return {"lower": lower, "upper": upper, "rows": rows, "top": grid(PAIR_BOTTOM + 2 * row_height),
            "left": left, "drop_x": drop_x, "plus_x": plus_x, "minus_x": minus_x}


def columns_of(layout, parts):
    """Left sides of the n-channel and p-channel devices of the left half, and the tail's."""
    tail_size = size_of(layout, parts["tail"])
    tail_left = grid(CENTRE - tail_size.width() / 2)
    n_edge = CENTRE - RING_GAP / 2
    n_left = {}
    for key in ["reset_drain", "reset_latch"]:
        n_edge = grid(n_edge - size_of(layout, parts[key]).width())
        n_left[key] = n_edge
    n_edge -= RING_GAP
    p_edge = tail_left - RING_GAP
    p_left = {}
    for column_name in ["latch", "buffer1", "buffer2"]:
        n_variant, p_variant = parts[f"{column_name}_n"], parts[f"{column_name}_p"]
        n_drain = local_x(layout, n_variant, "drain")
        p_drain = local_x(layout, p_variant, "drain")
        x = min(n_edge - size_of(layout, n_variant).width() + n_drain,
                p_edge - size_of(layout, p_variant).width() + p_drain)
        x = grid(x - GRID / 2)
        n_left[f"{column_name}_n"] = grid(x - n_drain)
        p_left[f"{column_name}_p"] = grid(x - p_drain)
        n_edge = n_left[f"{column_name}_n"] - RING_GAP
        p_edge = p_left[f"{column_name}_p"] - RING_GAP
    if min(n_edge, p_edge) + RING_GAP / 2 < 0:
        raise ValueError("the devices no longer fit the 26 um slice pitch")
    return tail_left, n_left, p_left


def check_gaps(layout, parts, tail_left, n_left, p_left):
    """Every ring of the left half keeps RING_GAP from its neighbour toward the centre line.

    The two resets share a ring side, so they abut.
    """
    rows = [
        (["buffer2_n", "buffer1_n", "latch_n", "reset_latch", "reset_drain"], n_left, CENTRE - RING_GAP / 2),
        (["buffer2_p", "buffer1_p", "latch_p"], p_left, tail_left - RING_GAP),
    ]
    for keys, left, limit in rows:
        for key, inner in zip(keys, keys[1:] + [None]):
            right = left[key] + size_of(layout, parts[key]).width()
            gap = 0 if (key, inner) == ("reset_latch", "reset_drain") else RING_GAP
            bound = limit if inner is None else left[inner] - gap
            if right > bound + 1e-6:
                raise ValueError(f"the {key} device reaches {right:g} um, past {bound:g} um")


def draw_comparator_p(layout, name=NAME, sizes=None):
    """Draw the comparator NAME or LOW into a new cell of layout, from its own netlist, and return the cell.

    Both variants take the device columns of risa_comparator_p, so that they share outline,
    ports and rails. A device wider than its column's grows toward the centre line.
    """
    sizes = sizes or devices.netlist_sizes(name)
    parts = variants(sizes)
    devices.build(list(parts.values()))
    cell = layout.create_cell(name)

    # columns, from the centre line outward on the left; the right half is the mirror image
    # The n-channel row holds the four resets at the centre; the p-channel row holds
    # the tail there. Each latch and buffer nfet sits over its pfet with the drains
    # lined up, so one met2 column carries each drain and each gate across the channel.
    # The columns come from risa_comparator_p's own sizes, measured in a scratch layout
    # that leaves no unplaced device cells behind.
    scratch = devices.new_layout()
    reference = variants(devices.netlist_sizes(NAME))
    _, n_left, p_left = columns_of(scratch, reference)
    tail_left = grid(CENTRE - size_of(layout, parts["tail"]).width() / 2)
    trunk_x = grid(tail_left - RING_GAP / 2)
    check_gaps(layout, parts, tail_left, n_left, p_left)

    # input pair
    pair = draw_pair(cell, parts, trunk_x)
    rows = pair["rows"]
    dp_x, dm_x = trunk_x, mirror_x(trunk_x)

    # p-channel row
    p_bottom = grid(pair["top"] + RING_GAP)
    tail = devices.place(cell, parts["tail"], tail_left, p_bottom)
    p_row = {key: place_pair_of(cell, parts[key], x, p_bottom) for key, x in p_left.items()}
    p_top = p_bottom + max(size_of(layout, parts[key]).height() for key in ["tail"] + list(p_left))

    # channel tracks on met3, bottom to top
    # latchp and latchm each run on the latch track in their own half and cross to
    # the far latch gates on a cross track of their own; the empty slots keep clk
    # and the split tracks off the two cross tracks.
    names = ["drain", "clk", "latch", None, "cross_p", "cross_m", None, "buffer", "out"]
    first = grid(p_top + CHANNEL_MARGIN)
    track = {name: grid(first + index * TRACK_PITCH) for index, name in enumerate(names) if name}
    n_bottom = grid(track["out"] + CHANNEL_MARGIN)

    # n-channel row, top-aligned under the vss rail
    n_height = max(size_of(layout, parts[key]).height() for key in n_left)
    n_top = grid(n_bottom + n_height)
    n_row = {key: place_pair_of(cell, parts[key], x, n_top - size_of(layout, parts[key]).height())
             for key, x in n_left.items()}

    # well, taps and rails
    well_left = min(min(outline(pins[0]).left for pins in p_row.values()), pair["left"]) - WELL_ENCLOSURE
    if well_left < WELL_MARGIN - 1e-6:
        raise ValueError(f"the well comes within {well_left:g} um of the block edge")
    box(cell, "nwell", well_left, PAIR_BOTTOM - 0.3, mirror_x(well_left), p_top + 0.3)
    pair_top_ring = centre_y(devices.ring_side(pair["upper"], "top"))
    pair_ring = (pair["left"], mirror_x(pair["left"]))
    p_all = [tail] + [pins for both in p_row.values() for pins in both]
    drop_x = pair["drop_x"]
    for pins in p_all:
        x = grid(outline(pins).center().x)
        if pair_ring[0] + 0.3 < x < pair_ring[1] - 0.3:
            box(cell, "li1", x - 0.3, pair_top_ring, x + 0.3, p_bottom)
        if min(abs(x - drop_x), abs(x - mirror_x(drop_x))) > 0.7:
            via_stack(cell, x, p_bottom, "li1", "met2")

    # A vdd line in met1 over the pair's top ring lies between the tail's clock gate
    # and the upper row's input gate pads.
    hrail(cell, "met1", pair_top_ring, 0.23, pair["left"], mirror_x(pair["left"]))
    for x in [pair["left"], CENTRE, mirror_x(pair["left"])]:
        via_stack(cell, x, pair_top_ring, "li1", "met1")

    # vdd over the p-channel row
    # The tail's current would otherwise reach vdd through the pair's li1 rings, so
    # the row's rings get a met2 rail of their own, dropped to the vdd rail in met1
    # beside the pair.
    row_left = min(outline(pins).left for pins in p_all)
    hrail(cell, "li1", p_bottom, 0.17, row_left, mirror_x(row_left))
    hrail(cell, "met2", p_bottom, 0.3, min(row_left, drop_x), mirror_x(min(row_left, drop_x)))

    vdd_y = RAIL_WIDTH / 2
    hrail(cell, "met2", vdd_y, RAIL_WIDTH)
    lower_ring = centre_y(devices.ring_side(pair["lower"], "bottom"))
    for shift in [-4.2, -1.4, 1.4, 4.2]:
        x = CENTRE + shift
        via_stack(cell, x, lower_ring, "li1", "met1")
        path(cell, "met1", [(x, lower_ring), (x, vdd_y)], 0.3)
        via_stack(cell, x, vdd_y, "met1", "met2")
    for x in [drop_x, mirror_x(drop_x)]:
        path(cell, "met1", [(x, vdd_y), (x, p_bottom)], 0.3)
        via_stack(cell, x, vdd_y, "met1", "met2")
        via_stack(cell, x, p_bottom, "li1", "met2")

    vss_y = n_top
    hrail(cell, "met2", vss_y, RAIL_WIDTH)
    for both in n_row.values():
        for pins in both:
            via_stack(cell, grid(outline(pins).center().x), vss_y, "li1", "met2")

    # tail: sources to the ring, drain down to the pair on met3, gate up to clk
    for strip in tail["source"]:
        tie_to_ring(cell, tail, strip)
        side = nearest_ring_side(tail, centre_x(strip))
        y = grid(centre_y(strip))
        via1(cell, centre_x(side), y)
        column(cell, centre_x(side), y, p_bottom)
    drain = tail["drain"][0]
    via_stack(cell, CENTRE, grid(centre_y(drain)), "met1", "met3")
    path(cell, "met3", [(CENTRE, rows[0]["tail"]), (CENTRE, grid(centre_y(drain)))], 0.3)
    bar = gate_bar(cell, tail, "top", CENTRE)
    via1(cell, CENTRE, grid(centre_y(bar)), across=True)
    column(cell, CENTRE, grid(centre_y(bar)), track["clk"])
    via2(cell, CENTRE, track["clk"])

    # drain trunks from the pair up to the channel
    spans = {}
    for x, net in [(dp_x, "dp"), (dm_x, "dm")]:
        path(cell, "met3", [(x, PAIR_BOTTOM), (x, track["drain"])], TRACK_WIDTH)
        spans.setdefault(("drain", net), []).append(x)

    # nets of the left half, then their mirror images
    nets = {"dp": "dm", "latchp": "latchm", "bufp": "bufm", "outp": "outm", "clk": "clk"}
    nets.update({value: key for key, value in nets.items()})

    def reach(track_name, net, x):
        via2(cell, x, track[track_name])
        spans.setdefault((track_name, net), []).append(x)

    def net_of(net, right):
        return nets[net] if right else net

    # latch and buffer columns
    # Each column's gate runs beside its drain, on the source side; a column whose
    # pfet source has its own wire keeps GATE_OFFSET from both.
    columns = {
        # column: drain net, gate net and track, p-channel source net
        "latch": ("latchp", ("latchm", "cross"), "dp"),
        "buffer1": ("bufp", ("latchp", "latch"), None),
        "buffer2": ("outp", ("bufp", "buffer"), None),
    }
    drain_track = {"latchp": "latch", "bufp": "buffer", "outp": "out"}
    outputs = {}
    for column_name, (drain_net, (gate_net, gate_track), source_net) in columns.items():
        for side in range(2):
            right = side == 1
            p_pins = p_row[f"{column_name}_p"][side]
            n_pins = n_row[f"{column_name}_n"][side]
            p_drain, n_drain = p_pins["drain"][0], n_pins["drain"][0]
            x = grid(centre_x(n_drain))
            p_x = grid(centre_x(p_drain))
            if source_net is None:
                gate_x = grid(centre_x(p_pins["source"][0]))
                for pins in [p_pins, n_pins]:
                    for source in pins["source"]:
                        tie_to_ring(cell, pins, source)
            else:
                n_source_x = centre_x(n_pins["source"][0])
                if abs(n_source_x - x) < 2 * GATE_OFFSET - 1e-6:
                    raise ValueError(f"the {column_name} nfet's strips are too close for a gate column between them")
                gate_x = grid(x + (1 if n_source_x > x else -1) * GATE_OFFSET)
                if any(abs(centre_x(strip) - gate_x) < GATE_OFFSET - 1e-6
                       for strip in p_pins["source"] + p_pins["drain"]):
                    raise ValueError(f"the {column_name} pfet has a strip too close to the gate column")
                tie_to_ring(cell, n_pins, n_pins["source"][0])
                for source in p_pins["source"]:
                    source_x = grid(centre_x(source))
                    via1(cell, source_x, grid(centre_y(source)))
                    column(cell, source_x, grid(centre_y(source)), track["drain"])
                    reach("drain", net_of(source_net, right), source_x)

            # drain
            # A wider pfet's drain is off the column, and both drains then drop to the track.
            drain_track_name = drain_track[drain_net]
            via1(cell, p_x, grid(centre_y(p_drain)))
            via1(cell, x, grid(centre_y(n_drain)))
            if p_x == x:
                column(cell, x, grid(centre_y(p_drain)), grid(centre_y(n_drain)))
            else:
                column(cell, p_x, grid(centre_y(p_drain)), track[drain_track_name])
                column(cell, x, track[drain_track_name], grid(centre_y(n_drain)))
                reach(drain_track_name, net_of(drain_net, right), p_x)
            reach(drain_track_name, net_of(drain_net, right), x)
            if drain_net == "outp":
                outputs[net_of(drain_net, right)] = x

            # gate
            p_bar = gate_bar(cell, p_pins, "top", gate_x)
            n_bar = gate_bar(cell, n_pins, "bottom", gate_x)
            devices.gate_strap(cell, p_pins, "bottom")
            devices.gate_strap(cell, n_pins, "top")
            for bar in [p_bar, n_bar]:
                via1(cell, gate_x, grid(centre_y(bar)), across=True)
            column(cell, gate_x, grid(centre_y(p_bar)), grid(centre_y(n_bar)))
            net = net_of(gate_net, right)
            reach({"latchp": "cross_p", "latchm": "cross_m"}[net] if gate_track == "cross" else gate_track, net, gate_x)

    # resets: drains and gates down from the n-channel row
    for key, drain_net, drain_track_name in [("reset_drain", "dp", "drain"), ("reset_latch", "latchp", "latch")]:
        for side in range(2):
            right = side == 1
            pins = n_row[key][side]
            tie_to_ring(cell, pins, pins["source"][0])
            drain = pins["drain"][0]
            x = grid(centre_x(drain))
            via1(cell, x, grid(centre_y(drain)))
            column(cell, x, grid(centre_y(drain)), track[drain_track_name])
            reach(drain_track_name, net_of(drain_net, right), x)
            source_x = centre_x(pins["source"][0])
            gate_x = grid(source_x)
            if key == "reset_latch":
                gate_x = grid(source_x + (1 if source_x > x else -1) * RESET_GATE_OFFSET)
            bar = gate_bar(cell, pins, "bottom", gate_x)
            devices.gate_strap(cell, pins, "top")
            via1(cell, gate_x, grid(centre_y(bar)), across=True)
            column(cell, gate_x, grid(centre_y(bar)), track["clk"])
            reach("clk", "clk", gate_x)

    # latch jogs to the cross tracks
    # Both jogs run the full height of the two cross tracks, so latchp and latchm
    # carry the same met2 length.
    for net, x, cross in [("latchp", grid(CENTRE - JOG_OFFSET), "cross_p"),
                          ("latchm", grid(CENTRE + JOG_OFFSET), "cross_m")]:
        column(cell, x, track["latch"], track["cross_m"])
        reach("latch", net, x)
        reach(cross, net, x)

    # tracks
    half = TRACK_WIDTH / 2
    for (track_name, net), xs in spans.items():
        if net == "clk":
            continue
        hrail(cell, "met3", track[track_name], TRACK_WIDTH, min(xs) - half, max(xs) + half)
    hrail(cell, "met3", track["clk"], TRACK_WIDTH)

    # ports
    top_edge = vss_y + RAIL_WIDTH / 2
    for net, x in outputs.items():
        path(cell, "met3", [(x, track["out"]), (x, top_edge - half)], TRACK_WIDTH)
        label(cell, "met3", net, x, top_edge - 0.3)
    label(cell, "met3", "plus", pair["plus_x"], 0.3)
    label(cell, "met3", "minus", pair["minus_x"], 0.3)
    label(cell, "met3", "clk", 0.5, track["clk"])
    label(cell, "met2", "vdd", CENTRE, vdd_y)
    label(cell, "met2", "vss", CENTRE, vss_y)
    return cell


def interface(cell):
    """Outline, port labels and full-width wires, which a slice column relies on."""
    layout = cell.layout()
    labels = []
    wires = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.append((text.string, info.layer, info.datatype, round(text.x, 3), round(text.y, 3)))
            elif shape.is_box() and abs(shape.dbox.width() - WIDTH) < 1e-6:
                wires.append((info.layer, info.datatype, round(shape.dbox.bottom, 3), round(shape.dbox.top, 3)))
    return cell.dbbox(), sorted(labels), sorted(wires)


def main():
    drawn = {}
    for name in [NAME, LOW]:
        layout = devices.new_layout()
        cell = draw_comparator_p(layout, name)
        devices.write_check(layout, cell, name)
        drawn[name] = interface(cell)
    for part, reference, low in zip(["outline", "port labels", "full-width wires"], drawn[NAME], drawn[LOW]):
        if reference != low:
            raise SystemExit(f"{LOW} differs from {NAME} in its {part}")
    print(f"{LOW}: outline, port labels and full-width wires as in {NAME}")


if __name__ == "__main__":
    main()
