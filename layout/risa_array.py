"""risa_array: slices 1 to 31 tiled by abutment in ladder order, between the ladder's end columns."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_ladder as ladder  # noqa: E402
import risa_logic_row as row  # noqa: E402
import risa_slice  # noqa: E402
from devices import box, label  # noqa: E402

import lvs_netlist  # noqa: E402

NAME = "risa_array"
TARGET = devices.ROOT / "build" / "layout" / f"{NAME}.gds"
ENDS = "risa_array_ends"

PITCH = ladder.PITCH
END_WIDTH = ladder.END_WIDTH
SLICES = range(1, 32)
INPUTS = ["vin", "track", "track_b", "clk_n", "clk_p"]

# power straps (um)
# Each strap keeps 0.8 um from the first or last slice, so 1.34 um from a sampler's MIM
# layer (Magic's capm.11), as in the core's dummy columns.
STRAP_WIDTH = 0.8
STRAP_SPACE = 0.8
PORT_PAD = 0.2
# the reference wires leave their segment's stub this far inside the column
STUB_VIA = 0.2
# slice 31's selb drops to met2 this far past the slice, before the vss strap
SELECT_DROP = 0.3
SELECT_WIDTH = 0.3
GRID = 0.005

# power-down switch (um)
SWITCH = "xpd_switch"
SWITCH_FINGERS = 8
# from the ladder row's implant to the switch's guard ring, well clear of the row's p-tap
SWITCH_GAP = 1.5
# from the switch's guard ring to its source riser and its gate's via
RISER_GAP = 1.0
RISER_WIDTH = 0.5
BODY_WIDTH = 0.3


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def insert(top, cell, x, y=0.0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DTrans(x, y))))


def port(top, layer, text, x, y):
    """A label on a small pad of its metal in the top cell, over the wire it names."""
    half = PORT_PAD / 2
    box(top, layer, x - half, y - half, x + half, y + half)
    label(top, layer, text, x, y)


def cut(cell, layer, x, y):
    """A lone 0.2 um via2 where the wires on both sides already enclose it."""
    box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# leaf interface
def edge_profile(cell, layer, x):
    """(bottom, top) of every piece of one layer that a leaf's edge at x crosses."""
    probe = db.Region(db.DBox(x - 0.001, -1.0, x + 0.001, cell.dbbox().top + 1.0).to_itype(devices.DBU))
    found = (devices.region(cell, layer) & probe).merged()
    return sorted((round(piece.bbox().bottom * devices.DBU, 3), round(piece.bbox().top * devices.DBU, 3))
                  for piece in found.each())


def crossing(profile, y):
    """The piece of an edge profile that holds height y."""
    for bottom, top in profile:
        if bottom - 1e-6 <= y <= top + 1e-6:
            return bottom, top
    raise ValueError(f"no wire crosses the leaf's edge at {y:g} um")


def riser(cell, x, y1, y2):
    """A met3 riser between two met2 wires, with a via2 at each end."""
    for y in [y1, y2]:
        devices.cut_array(cell, "via2", x, y)
    devices.path(cell, "met3", [(x, y1), (x, y2)], RISER_WIDTH)


def slice_kinds():
    """The cell of each slice, from the array's schematic."""
    _, body = lvs_netlist.read_cell(NAME, str(devices.ROOT / "cells"))
    kinds = {}
    for words in body:
        found = re.fullmatch(r"xs(\d+)", words[0].lower())
        if found:
            kinds[int(found[1])] = [word for word in words if "=" not in word][-1]
    if sorted(kinds) != list(SLICES):
        raise ValueError(f"the array's schematic holds slices {sorted(kinds)}")
    return kinds


KINDS = slice_kinds()


def switch_variant():
    """The power-down pfet in SWITCH_FINGERS fingers, checked against its place in the schematic."""
    sizes = row.read_sizes(NAME)
    nodes = devices.netlist_nodes(NAME)
    expected = [nodes["xtop"][1], "pd", "vrefh", "vdd"]
    if nodes.get(SWITCH) != expected:
        raise ValueError(f"{SWITCH} has nodes {nodes.get(SWITCH)}, the drawing puts it on {expected}")
    size = row.pick(sizes, SWITCH)
    if not size.kind.startswith("pfet"):
        raise ValueError(f"{SWITCH} is a {size.kind}, the drawing holds a pfet")
    return devices.device(size.kind, round(size.w / SWITCH_FINGERS, 3), size.l, SWITCH_FINGERS)


def switch_outline(layout, variant):
    return devices.terminals(devices.master(layout, variant), variant)["outline"][0].box


def ladder_rows(variants):
    return ladder.Rows(max(variant.w for variant in variants))


def reference_sizes():
    """The ladder segments of the array's flattened netlist, by slice, and the top segment."""
    sizes = row.read_sizes(NAME)
    segments = {k: ladder.segment(row.pick(sizes, f"xs{k}_xsegment")) for k in SLICES}
    return segments, ladder.segment(row.pick(sizes, "xtop"))


class Array:
    """The array's floorplan: leaves at the slice pitch, end columns, straps and ports.

    With stand_in set, a lone ladder column stands where the slices go, so that the end
    columns can be drawn and matched on their own (cell risa_array_ends).
    """

    def __init__(self, layout, stand_in=False):
        self.layout = layout
        self.stand_in = stand_in
        self.segments, self.top_segment = reference_sizes()
        self.top = layout.create_cell(ENDS if stand_in else NAME)
        count = 1 if stand_in else len(SLICES)
        self.first = END_WIDTH
        self.last = END_WIDTH + count * PITCH
        self.right_end = self.last + PITCH
        self.width = self.right_end + END_WIDTH

        if stand_in:
            self.rows = ladder_rows([*self.segments.values(), self.top_segment])
            # tall enough for the straps to reach the switch's body tie
            outline = switch_outline(layout, switch_variant())
            self.height = on_grid(self.rows.top + 2 * SWITCH_GAP + outline.height())
            insert(self.top, ladder.draw_segment(layout, self.segments[1], self.rows), self.first)
            rails = [("vss", y, ladder.RAIL_WIDTH) for y in [self.rows.ring_bottom, self.rows.ring_top]]
            self.rails = {"left": rails, "right": rails}
        else:
            self.place_leaves()
        self.end_columns()
        self.references()
        self.power()
        self.power_down_switch()
        if not stand_in:
            self.inputs()
            self.outputs()
            self.top_select()

    def column(self, slice_):
        return self.first + (slice_ - 1) * PITCH

    # leaves
    def place_leaves(self):
        """Each slice kind drawn once and placed at its column, in ladder order."""
        plan = risa_slice.Plan(self.layout)
        self.rows = plan.rows
        expected = ladder_rows([*self.segments.values(), self.top_segment])
        if vars(expected) != vars(plan.rows):
            raise ValueError("the slices' ladder row differs from the one that the array's segments ask for")
        self.plan = plan
        self.height = plan.height
        self.leaves = {name: risa_slice.draw_slice(plan, name) for name in sorted(set(KINDS.values()))}
        for k in SLICES:
            insert(self.top, self.leaves[KINDS[k]].cell, self.column(k))

        # the rails that leave the first and the last slice, with their widths at the edge
        self.rails = {}
        for side, leaf, x in [("left", self.leaves[KINDS[SLICES[0]]], 0.0),
                              ("right", self.leaves[KINDS[SLICES[-1]]], PITCH)]:
            profile = edge_profile(leaf.cell, "met2", x)
            rails = []
            for net, y, _ in leaf.rails:
                bottom, top = crossing(profile, y)
                rails.append((net, on_grid((bottom + top) / 2), round(top - bottom, 3)))
            self.rails[side] = rails

    # end columns
    def end_columns(self):
        """The dummy at each end, and the top segment between slice 31 and the right dummy."""
        layout, top, rows = self.layout, self.top, self.rows
        insert(top, ladder.draw_end(layout, self.segments[1], rows, "left"), 0)
        insert(top, ladder.draw_segment(layout, self.top_segment, rows), self.last)
        insert(top, ladder.draw_end(layout, self.top_segment, rows, "right"), self.right_end)

    def references(self):
        """vrefl on met2 from the first segment's stub, over the dummy to the left edge."""
        top, y = self.top, self.rows.centre
        x = self.first + STUB_VIA
        devices.cut_array(top, "via", x, y)
        devices.path(top, "met2", [(x, y), (0.07, y)])
        port(top, "met2", "vrefl", PORT_PAD / 2, y)

    def power(self):
        """A vss and a vdd strap on met3 at each end, and every rail of the end slices run out to them."""
        top = self.top
        vss = {"left": self.first - STRAP_SPACE - STRAP_WIDTH / 2,
               "right": self.last + STRAP_SPACE + STRAP_WIDTH / 2}
        self.straps = {"vss": vss,
                       "vdd": {"left": vss["left"] - STRAP_WIDTH - STRAP_SPACE,
                               "right": vss["right"] + STRAP_WIDTH + STRAP_SPACE}}
        edges = {"left": self.first, "right": self.last}
        for side, rails in self.rails.items():
            for net in ["vss", "vdd"]:
                x = self.straps[net][side]
                own = [(y, width) for rail_net, y, width in rails if rail_net == net]
                # low enough to enclose the lowest cuts on met3 as well
                bottom = min([y - max(width / 2, 0.2) for y, width in own] + [0.0])
                box(top, "met3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, self.height)
                outer = x - STRAP_WIDTH / 2 if side == "left" else x + STRAP_WIDTH / 2
                for y, width in own:
                    box(top, "met2", outer, y - width / 2, edges[side], y + width / 2)
                    for shift in [-0.2, 0.2]:
                        cut(top, "via2", x + shift, y)
        # In the stand-in only the right vdd strap has a device, the switch's body.
        for net in ["vss", "vdd"]:
            side = "right" if self.stand_in and net == "vdd" else "left"
            label(top, "met3", net, self.straps[net][side], self.height - 0.4)

    def power_down_switch(self):
        """The power-down pfet above the ladder row in the vrefh end column, from vrefh to the top segment.

        Its source and drain leave on met2 bars and cross the ladder row's rails on met3 risers,
        the gate goes out to pd at the right edge, and its guard ring joins vdd.
        """
        top, rows = self.top, self.rows
        variant = switch_variant()
        size = switch_outline(self.layout, variant)
        left = on_grid(self.right_end + (END_WIDTH - size.width()) / 2)
        bottom = on_grid(rows.top + SWITCH_GAP)
        pins = devices.place(top, variant, left, bottom)
        right = left + size.width()
        riser_x = on_grid(right + RISER_GAP)
        stub_x = on_grid(self.right_end - STUB_VIA)

        # gate: upper bar out to pd, lower bar for met1 area only
        gate = devices.gate_strap(top, pins, "top")
        devices.gate_strap(top, pins, "bottom")
        gate_y = on_grid(gate.box.center().y)
        box(top, "met1", gate.box.right, gate.box.bottom, riser_x, gate.box.top)
        devices.cut_array(top, "via", riser_x, gate_y)
        devices.path(top, "met2", [(riser_x, gate_y), (self.width - 0.07, gate_y)])
        port(top, "met2", "pd", self.width - PORT_PAD / 2, gate_y)

        # source to vrefh
        source = devices.join_fingers(top, pins, "source", "bottom")
        source_y = on_grid(source.box.center().y)
        box(top, "met2", source.box.right, source.box.bottom, riser_x, source.box.top)
        riser(top, riser_x, source_y, rows.centre)
        devices.path(top, "met2", [(riser_x, rows.centre), (self.width - 0.07, rows.centre)])
        port(top, "met2", "vrefh", self.width - PORT_PAD / 2, rows.centre)

        # drain to the top segment's stub
        drain = devices.join_fingers(top, pins, "drain", "top")
        drain_y = on_grid(drain.box.center().y)
        box(top, "met2", stub_x, drain.box.bottom, drain.box.left, drain.box.top)
        riser(top, stub_x, drain_y, rows.centre)
        devices.cut_array(top, "via", stub_x, rows.centre)

        # body: slice 31's vdd rail runs on to the ring, or a wire of its own in the stand-in
        ring = devices.ring_side(pins, "left").box
        low, high = ring.bottom + 1.0, ring.top - 1.0
        vdd_x = self.straps["vdd"]["right"]
        rails = [(y, width) for net, y, width in self.rails["right"] if net == "vdd" and low <= y <= high]
        if rails:
            body_y, width = rails[0]
        else:
            body_y, width = on_grid((low + high) / 2), BODY_WIDTH
            devices.cut_array(top, "via2", vdd_x, body_y)
        box(top, "met2", vdd_x, body_y - width / 2, left, body_y + width / 2)
        devices.via_stack(top, left, body_y, "li1", "met2")

    # ports
    def inputs(self):
        """vin, the sampling clocks and the comparator clocks run out through the left end column."""
        leaf = self.leaves[KINDS[SLICES[0]]].cell
        plan = self.plan
        heights = {"vin": ("met2", plan.vin_bus_y), "clk_p": ("met4", plan.clock_y["clk_p"]),
                   "clk_n": ("met4", plan.clock_y["clk_n"])}
        sampler = risa_slice.ports(self.leaves[KINDS[SLICES[0]]].sampler)
        for name in ["track", "track_b"]:
            layer, _, y = sampler[name]
            heights[name] = (layer, plan.sampler_y + y)
        for name in INPUTS:
            layer, y = heights[name]
            bottom, top = crossing(edge_profile(leaf, layer, 0.0), y)
            box(self.top, layer, 0.0, bottom, self.first, top)
            port(self.top, layer, name, PORT_PAD / 2, on_grid((bottom + top) / 2))

    def outputs(self):
        """Each onehot line climbs on met3 from its multiplexer to the array's top edge."""
        for k in SLICES:
            leaf = self.leaves[KINDS[k]]
            layer, x, y = risa_slice.ports(leaf.cell)["onehot"]
            wire = risa_slice.shapes_at(leaf.cell, layer, x, y)[0]
            x0 = self.column(k)
            box(self.top, layer, x0 + wire.left, y, x0 + wire.right, self.height)
            port(self.top, layer, f"onehot{k}", x0 + wire.center().x, self.height - PORT_PAD / 2)

    def top_select(self):
        """Slice 31's select tied low: sel on met3 into the vss strap, selb under it on met2 to vdd."""
        top = self.top
        leaf = self.leaves[KINDS[SLICES[-1]]].cell
        leaf_ports = risa_slice.ports(leaf)
        vss_x, vdd_x = self.straps["vss"]["right"], self.straps["vdd"]["right"]
        profile = edge_profile(leaf, "met3", PITCH)

        _, _, y = leaf_ports["sel"]
        bottom, high = crossing(profile, y)
        box(top, "met3", self.last, bottom, vss_x, high)

        _, _, y = leaf_ports["selb"]
        bottom, high = crossing(profile, y)
        drop = on_grid(self.last + SELECT_DROP)
        box(top, "met3", self.last, bottom, drop, high)
        # the track itself gives the met3 area, so the cut gets no area pad that would reach sel
        for x in [drop, vdd_x]:
            row.via2(top, x, on_grid((bottom + high) / 2))
        devices.path(top, "met2", [(drop, on_grid((bottom + high) / 2)), (vdd_x, on_grid((bottom + high) / 2))],
                     SELECT_WIDTH)


def draw_array(layout, stand_in=False):
    return Array(layout, stand_in).top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ends", action="store_true",
                        help="only the end columns around one ladder column, into build/layout/check/")
    arguments = parser.parse_args()
    layout = devices.new_layout()
    cell = draw_array(layout, stand_in=arguments.ends)
    if arguments.ends:
        devices.write_check(layout, cell, ENDS)
        return
    risa_slice.write(layout, cell, TARGET)
    size = cell.dbbox()
    print(f"{NAME}: {size.width():.2f} x {size.height():.2f} um in {TARGET}")


if __name__ == "__main__":
    main()
