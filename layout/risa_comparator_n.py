"""risa_comparator_n: NMOS-input StrongARM comparator, 26 um wide, mirror-symmetric about x = 13 um."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, device, label, path, via_stack  # noqa: E402

CELL = "risa_comparator_n"
WIDTH = 26.0
CENTRE = WIDTH / 2

# Each input device is four fingers, ABBA over BAAB.
FINGERS = 4
ROW1 = "DABBAD"
ROW2 = "DBAABD"

# rails and bus pitch (um)
VSS_RAIL = 0.48
RAIL = 0.3
BUS = 0.32
PITCH = 0.5
GATE_BUS_GAP = 0.35
ROW1_BOTTOM = 1.7
LATCH_ROW_GAP = 0.38
CLOCK_OFFSET = 0.6
PMOS_OFFSET = 1.4
LATCH_HOOK = 0.55
BUFFER_HOOK = 1.05
TIE_DROP = 0.5

# The sampler's output via sits at x = 6.5 um in its own cell, and the two samplers are
# placed side by side unmirrored, so the inputs land at 6.5 and 19.5 um.
INPUT_X = 6.5
SUPPLY_LINK_X = 1.0


def read_sizes():
    return {name: (w, l) for name, (kind, w, l) in devices.netlist_sizes(CELL).items()}


def variants(sizes):
    """Device variants of the block; topc/botc keep only the gate row that is wired."""
    def nfet(name, **options):
        w, l = sizes[name]
        return device("nfet_01v8", w, l, **options)

    def pfet(name, **options):
        w, l = sizes[name]
        return device("pfet_01v8", w, l, **options)

    w, l = sizes["xinp"]
    if sizes["xinm"] != (w, l):
        raise ValueError("xinp and xinm differ in size")
    return {
        "pair": device("nfet_01v8", round(w / FINGERS, 3), l, topc=0),
        "latch_n": nfet("xlatnp", topc=0),
        "latch_p": pfet("xlatpp", botc=0),
        # A ring side shared by devices of unequal height keeps the taller one's contacts only.
        "tail": nfet("xtail", botc=0, glc=0, grc=0),
        "reset_latch": pfet("xrstlp", topc=0, grc=0),
        "reset_drain": pfet("xrstdp", topc=0),
        "buffer1_n": nfet("xbuf1pn", botc=0),
        "buffer1_p": pfet("xbuf1pp", topc=0),
        "buffer2_n": nfet("xbuf2pn", botc=0),
        "buffer2_p": pfet("xbuf2pp", topc=0),
    }


def outline(layout, variant):
    return devices.outline(devices.master(layout, variant))


# mirror helpers
MIRRORED = {"r0": "m90", "m0": "r180", "m90": "r0", "r180": "m0"}


class Half:
    """One side of the comparator. The right side is the left one mirrored about x = 13 um."""

    def __init__(self, cell, right):
        self.cell = cell
        self.right = right

    def x(self, value):
        return WIDTH - value if self.right else value

    def place(self, variant, x, y, orientation="r0"):
        width = outline(self.cell.layout(), variant).width()
        if self.right:
            return devices.place(self.cell, variant, WIDTH - x - width, y, MIRRORED[orientation])
        return devices.place(self.cell, variant, x, y, orientation)

    def path(self, layer, points, width=None):
        path(self.cell, layer, [(self.x(x), y) for x, y in points], width)

    def via(self, x, y, bottom, top):
        via_stack(self.cell, self.x(x), y, bottom, top)


def centre(pin):
    return pin.box.center()


def left_of(pins):
    return min(pins, key=lambda pin: pin.box.center().x)


def right_of(pins):
    return max(pins, key=lambda pin: pin.box.center().x)


def strips(pins, right):
    """(outer, inner) strips of a device placed on one side, in that side's own frame."""
    both = pins["source"] + pins["drain"]
    outer, inner = (right_of(both), left_of(both)) if right else (left_of(both), right_of(both))
    return outer, inner


def full_rail(cell, layer, y, width, name=None):
    box(cell, layer, 0, y - width / 2, WIDTH, y + width / 2)
    if name:
        label(cell, layer, name, WIDTH / 2, y)


def extend(cell, pin, y, width=None):
    """Run a strip on its own layer from its end to y."""
    if pin.box.bottom <= y <= pin.box.top:
        return
    x = pin.box.center().x
    edge = pin.box.top if y > pin.box.top else pin.box.bottom
    path(cell, pin.layer, [(x, edge), (x, y)], width or pin.box.width())


def draw_comparator_n(layout, name=CELL, sizes=None):
    """Draw the comparator into a new cell of layout and return the cell.

    sizes maps each instance to its (model, w, l), as devices.netlist_sizes gives them;
    by default they come from the block's own netlist.
    """
    cell = layout.create_cell(name)
    parts = variants({key: (w, l) for key, (_, w, l) in sizes.items()} if sizes else read_sizes())
    frame = {key: outline(layout, variant) for key, variant in parts.items()}
    pitch = frame["pair"].width()
    finger_height = frame["pair"].height()

    # vertical plan
    row1_y = ROW1_BOTTOM
    row2_y = row1_y + finger_height
    pair_top = row2_y + finger_height
    gate_near_low = row1_y - GATE_BUS_GAP
    gate_far_low = gate_near_low - PITCH
    gate_near_high = pair_top + GATE_BUS_GAP
    gate_far_high = gate_near_high + PITCH
    nmos_y = gate_far_high + LATCH_ROW_GAP
    vss_mid = nmos_y + frame["latch_n"].height()
    clock_y = vss_mid + CLOCK_OFFSET
    pmos_y = clock_y + PMOS_OFFSET
    vdd_y = pmos_y + frame["latch_p"].height()
    # the top edge covers the pfets' nwell, which reaches 0.265 um past their ring
    top = vdd_y + 0.27
    cross_low = nmos_y + 1.0
    cross_high = nmos_y + 1.5
    reset_link = pmos_y + 1.28

    # rails
    box(cell, "met2", 0, 0, WIDTH, VSS_RAIL)
    label(cell, "met2", "vss", WIDTH / 2, VSS_RAIL / 2)
    full_rail(cell, "met2", vss_mid, RAIL)
    full_rail(cell, "met2", clock_y, RAIL, "clk")
    box(cell, "met2", 0, vdd_y - VSS_RAIL / 2, WIDTH, top)
    label(cell, "met2", "vdd", WIDTH / 2, vdd_y)
    for x in [SUPPLY_LINK_X, WIDTH - SUPPLY_LINK_X]:
        path(cell, "met1", [(x, VSS_RAIL / 2), (x, vss_mid)], 0.3)
        via_stack(cell, x, VSS_RAIL / 2, "met1", "met2")
        via_stack(cell, x, vss_mid, "met1", "met2")

    # input pair, two rows sharing the ring between them
    row_left = CENTRE - len(ROW1) * pitch / 2
    row_right = CENTRE + len(ROW1) * pitch / 2
    fingers = []
    for row, (pattern, y, turn) in enumerate([(ROW1, row1_y, "r0"), (ROW2, row2_y, "m0")]):
        for slot, kind in enumerate(pattern):
            right = slot >= len(pattern) // 2
            orientation = MIRRORED[turn] if right else turn
            pins = devices.place(cell, parts["pair"], row_left + slot * pitch, y, orientation)
            fingers.append((row, slot, kind, right, pins))

    # nmos row: latch nfets beside the tail, buffers at the outer edge
    latch_n_x = CENTRE - frame["tail"].width() / 2 - frame["latch_n"].width()
    pmos_chain = ["latch_p", "reset_latch", "reset_drain", "buffer1_p", "buffer2_p"]
    columns = {}
    x = CENTRE - frame["tail"].width() / 2
    for key in pmos_chain:
        x -= frame[key].width()
        columns[key] = x
    # latch pfet shares its inner strip column with the latch nfet's inner strip
    inner_offset = frame["latch_n"].width() - frame["latch_p"].width()
    shift = latch_n_x + inner_offset - columns["latch_p"]
    for key in pmos_chain:
        columns[key] += shift

    tail = devices.place(cell, parts["tail"], CENTRE - frame["tail"].width() / 2,
                         vss_mid - frame["tail"].height(), "r0")

    halves = []
    for right in (False, True):
        side = Half(cell, right)
        pins = {
            "latch_n": side.place(parts["latch_n"], latch_n_x, nmos_y),
            "latch_p": side.place(parts["latch_p"], columns["latch_p"], pmos_y),
            "reset_latch": side.place(parts["reset_latch"], columns["reset_latch"], pmos_y),
            "reset_drain": side.place(parts["reset_drain"], columns["reset_drain"], pmos_y),
            "buffer1_p": side.place(parts["buffer1_p"], columns["buffer1_p"], pmos_y),
            "buffer2_p": side.place(parts["buffer2_p"], columns["buffer2_p"], pmos_y),
            "buffer1_n": side.place(parts["buffer1_n"], columns["buffer1_p"],
                                    vss_mid - frame["buffer1_n"].height()),
            "buffer2_n": side.place(parts["buffer2_n"], columns["buffer2_p"],
                                    vss_mid - frame["buffer2_n"].height()),
        }
        halves.append((side, pins))

    def lx(pin, side):
        return side.x(pin.box.center().x)

    drain_outer, _ = strips(halves[0][1]["latch_n"], False)
    riser_x = drain_outer.box.center().x

    # pair buses inside each row: near the shared ring, middle, far
    strip_box = fingers[0][4]["source"][0].box
    row1_near = strip_box.top - 0.25
    row1_far = strip_box.bottom + 0.25
    middle1 = strip_box.center().y
    row2_near = 2 * row2_y - row1_near
    row2_far = 2 * row2_y - row1_far
    middle2 = 2 * row2_y - middle1
    bus_y = {(0, "dp"): row1_near, (0, "tail"): middle1, (0, "dm"): row1_far,
             (1, "dm"): row2_near, (1, "tail"): middle2, (1, "dp"): row2_far}
    bus_left = row_left + pitch - 0.25
    for y in bus_y.values():
        box(cell, "met2", bus_left, y - BUS / 2, WIDTH - bus_left, y + BUS / 2)

    # gate buses: plus near row 1 and far from row 2, minus the other way round
    gate_y = {(0, "A"): gate_near_low, (0, "B"): gate_far_low,
              (1, "A"): gate_far_high, (1, "B"): gate_near_high}
    for y in gate_y.values():
        box(cell, "met2", INPUT_X - 0.25, y - BUS / 2, WIDTH - INPUT_X + 0.25, y + BUS / 2)

    # fingers
    for row, slot, kind, right, pins in fingers:
        outer, inner = strips(pins, right)
        gate = pins["gate"][0]
        if kind == "D":
            # dummy: strips and gate tied to the ring on the row end
            edge = row_right if right else row_left
            for strip in (outer, inner):
                box(cell, "met1", strip.box.left, min(strip.box.bottom, gate.box.bottom),
                    strip.box.right, max(strip.box.top, gate.box.top))
            far = inner.box.right if not right else inner.box.left
            box(cell, "met1", edge, gate.box.bottom, far, gate.box.top)
            continue
        drain_net = "dp" if kind == "A" else "dm"
        for strip, net in ((outer, drain_net), (inner, "tail")):
            via_stack(cell, strip.box.center().x, bus_y[(row, net)], "met1", "met2")
        gx = gate.box.center().x
        gy = gate_y[(row, kind)]
        path(cell, "met1", [(gx, gate.box.center().y), (gx, gy)], 0.26)
        via_stack(cell, gx, gy, "met1", "met2")

    # ring ties on the row ends
    for edge in (row_left, row_right):
        path(cell, "met1", [(edge, VSS_RAIL / 2), (edge, pair_top)], 0.26)
        via_stack(cell, edge, VSS_RAIL / 2, "met1", "met2")
        for y in (row1_y + finger_height / 2, row2_y, row2_y + finger_height / 2):
            via_stack(cell, edge, y, "li1", "met1")

    # inputs: met4 from the bottom edge to both gate buses of each net
    for x, joins in ((INPUT_X, [gate_y[(0, "A")], gate_y[(1, "A")]]),
                     (WIDTH - INPUT_X, [gate_y[(0, "B")], gate_y[(1, "B")]])):
        path(cell, "met4", [(x, 0.25), (x, gate_far_high)], 0.5)
        for y in joins:
            via_stack(cell, x, y, "met2", "met4")
    box(cell, "met4", INPUT_X - 0.25, 0, INPUT_X + 0.25, 0.5)
    box(cell, "met4", WIDTH - INPUT_X - 0.25, 0, WIDTH - INPUT_X + 0.25, 0.5)
    label(cell, "met4", "plus", INPUT_X, 0.25)
    label(cell, "met4", "minus", WIDTH - INPUT_X, 0.25)

    # tail: riser on the centre line, clock straight up to the rail
    tail_source = left_of(tail["source"] + tail["drain"])
    tail_drain = right_of(tail["source"] + tail["drain"])
    tail_y = tail_drain.box.center().y
    path(cell, "met3", [(CENTRE, bus_y[(0, "tail")]), (CENTRE, tail_y)], 0.3)
    path(cell, "met3", [(CENTRE, tail_y), (tail_drain.box.center().x, tail_y)], 0.5)
    for y in (bus_y[(0, "tail")], bus_y[(1, "tail")]):
        via_stack(cell, CENTRE, y, "met2", "met3")
    via_stack(cell, tail_drain.box.center().x, tail_y, "met1", "met3")
    tail_ring = tail_drain.box.bottom - 0.475
    extend(cell, tail_source, tail_ring)
    via_stack(cell, tail_source.box.center().x, tail_ring, "li1", "met1")
    tail_gate = tail["gate"][0]
    path(cell, "met1", [(CENTRE, tail_gate.box.center().y), (CENTRE, clock_y)], 0.26)
    via_stack(cell, CENTRE, clock_y, "met1", "met2")

    for side, pins in halves:
        right = side.right
        drain_net = "dm" if right else "dp"

        # dp or dm riser, from the far pair bus to the reset pfet
        outer, inner = strips(pins["latch_n"], right)
        reset_outer, reset_inner = strips(pins["reset_drain"], right)
        drain_link = reset_inner.box.center().y
        path_x = riser_x
        side.path("met3", [(path_x, bus_y[(0, "dm")]), (path_x, drain_link)], 0.3)
        for row in (0, 1):
            side.via(path_x, bus_y[(row, drain_net)], "met2", "met3")
        side.via(path_x, outer.box.center().y, "met1", "met3")

        reset_x = lx(reset_inner, side)
        side.path("met3", [(path_x, drain_link), (reset_x, drain_link)], 0.3)
        extend(cell, reset_inner, drain_link)
        side.via(reset_x, drain_link, "met1", "met3")

        # own latch node: nfet drain, pfet drain, reset drain
        latch_p_outer, latch_p_inner = strips(pins["latch_p"], right)
        own_x = lx(inner, side)
        side.path("met1", [(own_x, inner.box.top), (own_x, latch_p_inner.box.bottom)], inner.box.width())
        reset_l_outer, reset_l_inner = strips(pins["reset_latch"], right)
        extend(cell, reset_l_inner, reset_link)
        side.path("met2", [(lx(reset_l_inner, side), reset_link), (own_x, reset_link)], 0.3)
        side.via(lx(reset_l_inner, side), reset_link, "met1", "met2")
        side.via(own_x, reset_link, "met1", "met2")
        own_y = cross_high if not right else cross_low
        other_y = cross_low if not right else cross_high

        # other latch node on the gates: nfet gate up through both channels to the pfet gate
        gate_n = pins["latch_n"]["gate"][0]
        gate_p = pins["latch_p"]["gate"][0]
        gn_x = lx(gate_n, side)
        gp_x = lx(gate_p, side)
        jog_y = vss_mid + CLOCK_OFFSET / 2
        side.path("met1", [(gn_x, gate_n.box.center().y), (gn_x, jog_y), (gp_x, jog_y),
                           (gp_x, gate_p.box.center().y)], 0.17)

        # cross-coupling on met2 through the latch nfets, where the gate line has room for a via
        far_gate_x = WIDTH - gn_x
        side.path("met2", [(own_x, own_y), (far_gate_x, own_y)], 0.3)
        side.via(own_x, own_y, "met1", "met2")
        side.via(gn_x, other_y, "met1", "met2")

        # supplies through the rings
        source, _ = strips(pins["latch_p"], right)
        extend(cell, source, pmos_y)
        side.via(lx(source, side), pmos_y, "li1", "met1")
        for key in ("reset_latch", "reset_drain", "buffer1_p", "buffer2_p"):
            source, _ = strips(pins[key], right)
            ring = pmos_y + frame[key].height()
            extend(cell, source, ring)
            side.via(lx(source, side), ring, "li1", "met1")
        for key in ("buffer1_n", "buffer2_n"):
            source, _ = strips(pins[key], right)
            ring = vss_mid - frame[key].height()
            extend(cell, source, ring)
            side.via(lx(source, side), ring, "li1", "met1")

        # resets on the clock rail
        for key in ("reset_latch", "reset_drain"):
            gate = pins[key]["gate"][0]
            gx = lx(gate, side)
            side.path("met1", [(gx, gate.box.center().y), (gx, clock_y)], 0.23)
            side.via(gx, clock_y, "met1", "met2")

        # buffers: gates across the rails, drains joined on met3
        for stage in ("1", "2"):
            gate_p = pins[f"buffer{stage}_p"]["gate"][0]
            gate_n = pins[f"buffer{stage}_n"]["gate"][0]
            gx = lx(gate_p, side)
            side.path("met1", [(gx, gate_n.box.center().y), (gx, gate_p.box.center().y)], 0.23)
            _, drain_p = strips(pins[f"buffer{stage}_p"], right)
            _, drain_n = strips(pins[f"buffer{stage}_n"], right)
            dx = lx(drain_p, side)
            low = vss_mid - frame[f"buffer{stage}_n"].height() - TIE_DROP
            high = pmos_y + frame[f"buffer{stage}_p"].height() + TIE_DROP
            extend(cell, drain_n, low)
            extend(cell, drain_p, high)
            side.via(dx, low, "met1", "met3")
            side.via(dx, high, "met1", "met3")
            end = top - 0.15 if stage == "2" else high
            side.path("met3", [(dx, low), (dx, end)], 0.3)
            if stage == "2":
                box(cell, "met3", side.x(dx) - 0.15, top - 0.5, side.x(dx) + 0.15, top)
                label(cell, "met3", "outm" if right else "outp", side.x(dx), top - 0.25)

        # latch node to the first buffer, buffer to the second, on met2 below the pmos row
        buffer1_gate = lx(pins["buffer1_p"]["gate"][0], side)
        buffer2_gate = lx(pins["buffer2_p"]["gate"][0], side)
        _, buffer1_drain = strips(pins["buffer1_p"], right)
        hook = clock_y + LATCH_HOOK
        side.path("met2", [(buffer1_gate, hook), (own_x, hook)], 0.3)
        side.via(buffer1_gate, hook, "met1", "met2")
        side.via(own_x, hook, "met1", "met2")
        hook = clock_y + BUFFER_HOOK
        side.path("met2", [(buffer2_gate, hook), (lx(buffer1_drain, side), hook)], 0.3)
        side.via(buffer2_gate, hook, "met1", "met2")
        side.via(lx(buffer1_drain, side), hook, "met2", "met3")

    # ring ties on the vss and vdd rails
    # on ring corners, so that the pads merge with the ring's li1
    n_ties = [latch_n_x, CENTRE - frame["tail"].width() / 2, columns["buffer2_p"], columns["buffer1_p"]]
    p_ties = [columns["latch_p"], CENTRE - frame["tail"].width() / 2]
    for side, _ in halves:
        for x in n_ties:
            side.via(x, vss_mid, "li1", "met2")
        for x in p_ties:
            side.via(x, vdd_y, "li1", "met2")
    return cell


def main():
    layout = devices.new_layout()
    devices.build(list(variants(read_sizes()).values()))
    cell = draw_comparator_n(layout)
    devices.write_check(layout, cell, CELL)


if __name__ == "__main__":
    main()
