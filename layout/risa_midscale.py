"""risa_midscale: slices 14 to 17 assembled from the drawn blocks, one 26 um column a slice."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_inverters  # noqa: E402
import risa_latch  # noqa: E402
import risa_logic_row as row  # noqa: E402
from devices import box, label, path, via_stack  # noqa: E402
from risa_comparator_n import draw_comparator_n  # noqa: E402
from risa_comparator_p import draw_comparator_p  # noqa: E402
from risa_inverters import draw_inverters  # noqa: E402
from risa_ladder import PITCH, draw_ladder  # noqa: E402
from risa_latch import draw_latch  # noqa: E402
from risa_mux import draw_mux  # noqa: E402
from risa_sampler import draw_sampler  # noqa: E402

NAME = "risa_midscale"
TARGET = devices.ROOT / "build" / "layout" / f"{NAME}.gds"

HALF = PITCH / 2
PMOS_SLICES = [14, 15]
NMOS_SLICES = [16, 17]
SLICES = PMOS_SLICES + NMOS_SLICES
LATCH_X = risa_inverters.WIDTH
MUX_X = LATCH_X + risa_latch.WIDTH

# heights (um)
VIN_BUS_Y = 3.3
RISER_Y = 4.0
SAMPLER_Y = 4.1
# Met3 that is not part of a bottom plate keeps 1.2 um from the plate (capm.2b_a),
# which the rule takes as the MIM layer grown by 0.14 um.
PLATE_CLEARANCE = 1.2 + 0.14
OUTPUT_GAP = 0.7
GAP_TRACK = 0.4
CROSSING_GAP = 1.0
CLIMB_OFFSET = 1.0
RAIL_SPACE = 0.25

# wires (um)
WIRE = 0.3
HOLD_WIDTH = 0.4
CLOCK_WIDTH = 0.4
BRIDGE_WIDTH = 1.0
BRIDGES = [8.0, 13.0, 18.0, 23.0]
STRAP_WIDTH = 0.8
# The left straps keep 1.34 um from the first sampler's MIM layer (Magic's capm.11).
STRAP_SPACE = 0.8
GRID = 0.005


def on_grid(value):
    """Round a wire's centre to the 5 nm grid, so that wires of even width stay on it."""
    return round(round(value / GRID) * GRID, 3)


# block ports and rails
def ports(cell):
    """Labels in a block's own cell: name to (layer, x, y)."""
    found = {}
    for layer in devices.METALS:
        index = cell.layout().find_layer(*devices.LABEL_LAYERS[layer])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                found.setdefault(shape.text_string, (layer, on_grid(point.x), on_grid(point.y)))
    return found


def shapes_at(cell, layer, x, y):
    """Merged shapes of one layer of a block that cover a point."""
    spot = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(devices.DBU))
    found = devices.region(cell, layer).merged().interacting(spot)
    return [polygon.bbox().to_dtype(devices.DBU) for polygon in found.each()]


def full_rails(cell, layer="met2"):
    """Centre and width of every band of a layer that spans the block's full width."""
    width = cell.dbbox().width()
    return sorted((piece.center().y, piece.height()) for piece in devices.pieces(cell, layer)
                  if piece.width() >= width - 1e-6)


def bottom_of(cell, layer):
    return min(piece.bottom for piece in devices.pieces(cell, layer))


def insert(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DTrans(x, y))))


def top_port(top, layer, text, x, y, size=0.2):
    """A label on a small pad of its metal in the top cell, over the block's own metal."""
    box(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    label(top, layer, text, x, y)


def cut(cell, layer, x, y):
    """A lone 0.2 um via2 or via3 cut where the wires on both sides already enclose it."""
    box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def draw_filler(layout, name="risa_logic_filler"):
    """The NMOS slice's stand-in for the inverters: rails, well and the two t/tb tracks."""
    cell = layout.create_cell(name)
    row.Row(cell, risa_inverters.WIDTH)
    row.track(cell, row.T_LEFT, 0, risa_inverters.WIDTH)
    row.track(cell, row.TB_LEFT, 0, risa_inverters.WIDTH)
    return cell


class Midscale:
    """The core's floorplan: blocks, their places and the wiring between them."""

    def __init__(self, layout, comparators=True):
        self.layout = layout
        self.top = layout.create_cell(NAME)
        self.ladder = draw_ladder(layout)
        self.sampler = draw_sampler(layout)
        self.comparator_p = draw_comparator_p(layout)
        self.comparator_n = draw_comparator_n(layout)
        self.inverters = draw_inverters(layout)
        self.filler = draw_filler(layout)
        self.latch = draw_latch(layout)
        self.mux = draw_mux(layout)
        self.comparator = {slice_: self.comparator_p if slice_ in PMOS_SLICES else self.comparator_n
                           for slice_ in SLICES}
        self.ladder_ports = ports(self.ladder)
        self.sampler_ports = ports(self.sampler)

        # tap14 is the joint between slices 14 and 15, two pitches right of the first column edge
        self.start = on_grid(self.ladder_ports[f"tap{SLICES[0]}"][1] - 2 * PITCH)
        self.left_edge = self.column(SLICES[0])
        self.right_edge = self.column(SLICES[-1]) + PITCH

        self.place_blocks(comparators)
        self.sampler_inputs()
        self.hold_nodes()
        self.clocks()
        self.pmos_outputs()
        self.nmos_outputs()
        self.power()
        self.port_labels()
        if not comparators:
            for cell in [self.comparator_p, self.comparator_n]:
                layout.prune_cell(cell.cell_index(), -1)

    def column(self, slice_):
        """Left edge of a slice's column; the ladder's dummies take the columns either side."""
        return self.start + (SLICES.index(slice_) + 1) * PITCH

    def comparator_port(self, slice_, name):
        layer, x, y = ports(self.comparator[slice_])[name]
        return layer, self.column(slice_) + x, self.comparator_y[slice_] + y

    # placement
    def place_blocks(self, comparators):
        top = self.top

        # one ladder row, the four segments between a dummy at each end
        insert(top, self.ladder, 0, 0)

        # vin and tap samplers side by side in the same orientation, never mirrored,
        # so both comparator inputs see the same cell
        for slice_ in SLICES:
            for offset in [0, HALF]:
                insert(top, self.sampler, self.column(slice_) + offset, SAMPLER_Y)

        # comparators
        # The PMOS comparator's bottom rail is vdd and the NMOS one's is vss. They would meet
        # at the joint between slices 15 and 16, so the NMOS comparators sit a rail higher.
        # Both blocks carry their own well and substrate rings around every device.
        plate_top = max(piece.top for piece in devices.pieces(self.sampler, "capm"))
        p_met3 = bottom_of(self.comparator_p, "met3")
        p_base = on_grid(SAMPLER_Y + plate_top + PLATE_CLEARANCE - p_met3 + 0.05)
        p_rail = full_rails(self.comparator_p)[0]
        n_rail = full_rails(self.comparator_n)[0]
        shift = max(p_rail[0] + p_rail[1] / 2 - (n_rail[0] - n_rail[1] / 2) + RAIL_SPACE,
                    p_met3 - bottom_of(self.comparator_n, "met3"))
        self.comparator_y = {slice_: p_base if slice_ in PMOS_SLICES else on_grid(p_base + shift)
                             for slice_ in SLICES}
        if comparators:
            for slice_ in SLICES:
                insert(top, self.comparator[slice_], self.column(slice_), self.comparator_y[slice_])

        # logic row
        self.p_top = p_base + self.comparator_p.dbbox().top
        self.logic_y = on_grid(self.p_top + OUTPUT_GAP)
        self.logic_top = self.logic_y + row.HEIGHT
        n_top = self.comparator_y[NMOS_SLICES[0]] + self.comparator_n.dbbox().top
        if n_top + CROSSING_GAP + 0.5 > self.logic_y:
            raise ValueError(f"the NMOS comparator reaches {n_top:g} um, too close to the logic row")
        for slice_ in SLICES:
            x = self.column(slice_)
            insert(top, self.inverters if slice_ in PMOS_SLICES else self.filler, x, self.logic_y)
            insert(top, self.latch, x + LATCH_X, self.logic_y)
            insert(top, self.mux, x + MUX_X, self.logic_y)

    # wiring
    def sampler_inputs(self):
        """Each input climbs the same met3 riser from RISER_Y, for vin from the shared bus below."""
        top = self.top
        _, in_x, in_y = self.sampler_ports["in"]
        buses = []
        for slice_ in SLICES:
            for offset in [0, HALF]:
                x = self.column(slice_) + offset + in_x
                via_stack(top, x, SAMPLER_Y + in_y, "met1", "met3")
                path(top, "met3", [(x, RISER_Y), (x, SAMPLER_Y + in_y)], WIRE)

            # vin drops to the bus on met2
            x = self.column(slice_) + in_x
            buses.append(x)
            devices.cut_array(top, "via2", x, RISER_Y)
            path(top, "met2", [(x, VIN_BUS_Y), (x, RISER_Y)], WIRE)

            # the tap sampler reads the segment's upper end
            _, tap_x, tap_y = self.ladder_ports[f"tap{slice_}"]
            via_stack(top, tap_x, tap_y, "met1", "met3")
            path(top, "met3", [(tap_x, tap_y), (tap_x, RISER_Y), (self.column(slice_) + HALF + in_x, RISER_Y)],
                 WIRE)
        path(top, "met2", [(buses[0], VIN_BUS_Y), (buses[-1], VIN_BUS_Y)], WIRE)
        self.vin = ((buses[0] + buses[1]) / 2, VIN_BUS_Y)

    def hold_nodes(self):
        """Straight met4 drops from each hold plate to its comparator input.

        The two drops of a slice are equally long and mirrored about the column's centre,
        and nothing else runs in the gap between the samplers and the comparators.
        """
        top = self.top
        _, out_x, out_y = self.sampler_ports["out"]
        plate = shapes_at(self.sampler, "met4", out_x, out_y)[0]
        start = SAMPLER_Y + plate.top - 0.5
        for slice_ in SLICES:
            for name, offset in [("plus", 0), ("minus", HALF)]:
                layer, x, y = self.comparator_port(slice_, name)
                within = x - self.column(slice_) - offset
                if not plate.left + HOLD_WIDTH / 2 <= within <= plate.right - HOLD_WIDTH / 2:
                    raise ValueError(f"{name} at {within:g} um misses the hold plate")
                if layer == "met4":
                    path(top, "met4", [(x, start), (x, y)], HOLD_WIDTH)
                else:
                    path(top, "met4", [(x, start), (x, y + 0.1)], HOLD_WIDTH)
                    via_stack(top, x, y + 0.1, layer, "met4")

    def clocks(self):
        """One met4 clock a pair of comparators, along the top edge and down each centre line.

        Each drop runs on a comparator's axis of symmetry to the middle of its clock track, so
        both halves of the comparator, and both slices of a pair, see the same wire. The hold
        nodes are all below the comparators.
        """
        top = self.top
        edge_y = self.logic_top - CLOCK_WIDTH / 2
        self.clock_feeds = {}
        for clock, pair in [("clk_p", PMOS_SLICES), ("clk_n", NMOS_SLICES)]:
            cell = self.comparator[pair[0]]
            layer, _, y = ports(cell)["clk"]
            track = shapes_at(cell, layer, HALF, y)[0]
            y = self.comparator_y[pair[0]] + track.center().y
            centres = [self.column(slice_) + HALF for slice_ in pair]
            path(top, "met4", [(centres[0], edge_y), (centres[1], edge_y)], CLOCK_WIDTH)
            for x in centres:
                path(top, "met4", [(x, y), (x, edge_y)], CLOCK_WIDTH)
                if layer == "met3":
                    cut(top, "via3", x, y)
                else:
                    via_stack(top, x, y, layer, "met4")
            self.clock_feeds[clock] = (self.column(pair[1]), edge_y)

    def pmos_outputs(self):
        """outp and outm up through the gap to the inverters' inputs, which hang down on met1."""
        top = self.top
        inverter_ports = ports(self.inverters)
        gap_y = self.p_top + GAP_TRACK
        for slice_ in PMOS_SLICES:
            x0 = self.column(slice_)
            for name in ["outp", "outm"]:
                _, x, y = self.comparator_port(slice_, name)
                _, target_x, _ = inverter_ports[name]
                pad = shapes_at(self.inverters, "met1", target_x, 0.05)[0]
                # the comparator's own wire width, so that no step is left at its end
                width = shapes_at(self.comparator_p, "met3", x - x0, y - self.comparator_y[slice_])[0].width()
                path(top, "met3", [(x, y), (x, gap_y), (x0 + target_x, gap_y)], width)
                via_stack(top, x0 + target_x, gap_y, "met1", "met3")
                box(top, "met1", x0 + pad.left, gap_y, x0 + pad.right, self.logic_y + 0.2)

            # comparator vss rail up to the logic row's
            for x in BRIDGES:
                box(top, "met2", x0 + x - BRIDGE_WIDTH / 2, self.p_top - 0.2, x0 + x + BRIDGE_WIDTH / 2,
                    self.logic_y + row.VSS_Y)

    def nmos_outputs(self):
        """outp and outm straight to the latch's set_b and reset_b tracks, through the filler.

        outp climbs to set_b. outm must pass it, so it crosses under on met2 in the gap
        and climbs to reset_b on the far side, above the end of outp.
        """
        top = self.top
        set_y = self.logic_y + row.track_y(row.SET)
        reset_y = self.logic_y + row.track_y(row.RESET)
        for slice_ in NMOS_SLICES:
            x0 = self.column(slice_)
            latch_edge = x0 + LATCH_X + WIRE
            _, outp_x, outp_y = self.comparator_port(slice_, "outp")
            _, outm_x, outm_y = self.comparator_port(slice_, "outm")
            path(top, "met3", [(outp_x, outp_y), (outp_x, set_y), (latch_edge, set_y)], row.TRACK_WIDTH)

            crossing_y = self.comparator_y[slice_] + self.comparator_n.dbbox().top + CROSSING_GAP
            climb_x = outp_x - CLIMB_OFFSET
            width = shapes_at(self.comparator_n, "met3", outm_x - x0, outm_y - self.comparator_y[slice_])[0].width()
            path(top, "met3", [(outm_x, outm_y), (outm_x, crossing_y)], width)
            devices.cut_array(top, "via2", outm_x, crossing_y)
            path(top, "met2", [(outm_x, crossing_y), (climb_x, crossing_y)], WIRE)
            devices.cut_array(top, "via2", climb_x, crossing_y)
            path(top, "met3", [(climb_x, crossing_y), (climb_x, reset_y), (latch_edge, reset_y)], row.TRACK_WIDTH)

    def rails(self):
        """Every vdd and vss rail of the core: net to (y, width, sides it leaves on)."""
        found = {"vss": [], "vdd": []}
        for y, width in full_rails(self.ladder):
            found["vss"].append((y, width, ("left", "right")))
        named = {y: name for name, (layer, x, y) in self.sampler_ports.items() if layer == "met2"}
        for y, width in full_rails(self.sampler):
            net = named.get(on_grid(y), "vss")
            if net in found:
                found[net].append((SAMPLER_Y + y, width, ("left", "right")))
        for cell, slice_, side in [(self.comparator_p, PMOS_SLICES[0], "left"),
                                   (self.comparator_n, NMOS_SLICES[-1], "right")]:
            cell_ports = ports(cell)
            for y, width in full_rails(cell):
                for net in found:
                    if abs(cell_ports[net][2] - y) < width / 2:
                        found[net].append((self.comparator_y[slice_] + y, width, (side,)))
        found["vss"].append((self.logic_y + row.VSS_Y, row.RAIL_WIDTH, ("left", "right")))
        found["vdd"].append((self.logic_y + row.VDD_Y, row.RAIL_WIDTH, ("left", "right")))
        return found

    def power(self):
        """A vss and a vdd strap on met3 in each dummy column; every rail runs out to both."""
        top = self.top
        vss_left = self.left_edge - STRAP_SPACE - STRAP_WIDTH / 2
        vss_right = self.right_edge + STRAP_SPACE + STRAP_WIDTH / 2
        straps = {"vss": {"left": vss_left, "right": vss_right},
                  "vdd": {"left": vss_left - STRAP_WIDTH - STRAP_SPACE,
                          "right": vss_right + STRAP_WIDTH + STRAP_SPACE}}
        edges = {"left": self.left_edge, "right": self.right_edge}
        self.strap_labels = {}
        for net, rails in self.rails().items():
            # low enough to enclose the lowest cuts on met3 as well
            bottom = min(y - max(width / 2, 0.2) for y, width, _ in rails)
            for side, x in straps[net].items():
                box(top, "met3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, self.logic_top)
                for y, width, sides in rails:
                    if side not in sides:
                        continue
                    outer = x - STRAP_WIDTH / 2 if side == "left" else x + STRAP_WIDTH / 2
                    box(top, "met2", outer, y - width / 2, edges[side], y + width / 2)
                    for shift in [-0.2, 0.2]:
                        cut(top, "via2", x + shift, y)
            self.strap_labels[net] = (straps[net]["left"], self.logic_top - 0.4)

    # ports
    def port_labels(self):
        top = self.top
        logic_y = self.logic_y
        top_port(top, "met2", "vin", *self.vin)
        for name in [f"tap{SLICES[0] - 1}", f"tap{SLICES[-1]}"]:
            layer, x, y = self.ladder_ports[name]
            top_port(top, layer, name, x, y)
        for name in ["track", "track_b"]:
            _, x, y = self.sampler_ports[name]
            top_port(top, "met2", name, self.left_edge + x, SAMPLER_Y + y)
        for clock, (x, y) in self.clock_feeds.items():
            label(top, "met4", clock, x, y)
        for net, (x, y) in self.strap_labels.items():
            label(top, "met3", net, x, y)

        # onehot leaves at the top edge of each multiplexer
        mux_ports = ports(self.mux)
        for slice_ in SLICES:
            _, x, y = mux_ports["onehot"]
            top_port(top, "met3", f"onehot{slice_}", self.column(slice_) + MUX_X + x, logic_y + y - 0.1)

        # t and tb of slice 14 leave on the tracks through its inverters, and slice 17's
        # multiplexer takes sel and selb at the right edge
        for text, index in [(f"t{SLICES[0]}", row.T_LEFT), (f"tb{SLICES[0]}", row.TB_LEFT)]:
            top_port(top, "met3", text, self.left_edge + 0.2, logic_y + row.track_y(index))
        for name in ["sel", "selb"]:
            _, _, y = mux_ports[name]
            top_port(top, "met3", f"{name}{SLICES[-1] + 1}", self.right_edge - 0.2, logic_y + y)


def draw_midscale(layout, comparators=True):
    """Draw the core into a new top cell of layout and return the cell.

    Without comparators their places stay empty, and the wiring ends where their ports would be.
    """
    return Midscale(layout, comparators).top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-comparators", action="store_true", help="leave the comparator places empty")
    arguments = parser.parse_args()
    layout = devices.new_layout()
    cell = draw_midscale(layout, comparators=not arguments.without_comparators)
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(TARGET))
    size = cell.dbbox()
    print(f"{NAME}: {size.width():.2f} x {size.height():.2f} um in {TARGET}")


if __name__ == "__main__":
    main()
