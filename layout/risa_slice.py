"""risa_slice_p_low, risa_slice_p and risa_slice_n: one slice a 26 um column, tiled by abutment."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_inverters  # noqa: E402
import risa_ladder as ladder  # noqa: E402
import risa_latch  # noqa: E402
import risa_logic_row as row  # noqa: E402
import risa_sampler  # noqa: E402
from devices import box, path, via_stack  # noqa: E402
from risa_comparator_n import draw_comparator_n  # noqa: E402
from risa_comparator_p import draw_comparator_p  # noqa: E402
from risa_inverters import draw_inverters  # noqa: E402
from risa_latch import draw_latch  # noqa: E402
from risa_mux import draw_mux  # noqa: E402
from risa_sampler import draw_sampler  # noqa: E402

# slice cell: comparator input kind, comparator cell, clock
KINDS = {
    "risa_slice_p_low": ("p", "risa_comparator_p_low", "clk_p"),
    "risa_slice_p": ("p", "risa_comparator_p", "clk_p"),
    "risa_slice_n": ("n", "risa_comparator_n", "clk_n"),
}
BUILD = devices.ROOT / "build" / "layout"

PITCH = ladder.PITCH
HALF = PITCH / 2
LATCH_X = risa_inverters.WIDTH
MUX_X = LATCH_X + risa_latch.WIDTH

# heights (um)
VIN_GAP = 0.34
RISER_GAP = 0.7
SAMPLER_GAP = 0.1
# Met3 that is not part of a bottom plate keeps 1.2 um from the plate (capm.2b_a),
# which the rule takes as the MIM layer grown by 0.14 um.
PLATE_CLEARANCE = 1.2 + 0.14
OUTPUT_GAP = 0.7
GAP_TRACK = 0.4
CROSSING_GAP = 1.0
CLIMB_OFFSET = 1.0
RAIL_SPACE = 0.25
# Both clocks cross every column on met4 above the logic row, clear of the vdd strap's
# top pad. clk_n is the upper one, and its drop passes under clk_p on a met3 jumper.
CLOCK_GAP = 0.45
CLOCK_PITCH = 0.7

# wires (um)
WIRE = 0.3
HOLD_WIDTH = 0.4
CLOCK_WIDTH = 0.4
JUMPER_WIDTH = 0.4
BRIDGE_WIDTH = 1.0
BRIDGES = [8.0, 13.0, 18.0, 23.0]
VDD_STRAP_WIDTH = 0.4
# met4 keeps 0.4 um from the hold plate, which is wider than 3 um (met4.5b)
PLATE_SPACE = 0.4
PORT_INSET = 0.2
# The tap riser starts on the segment's right head.
TAP_X = 24.75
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


def full_rails(cell, layer="met2", width=None):
    """Centre and height of every band of a layer that spans the block's full width."""
    span = cell.dbbox()
    left, right = (span.left, span.right) if width is None else (0.0, width)
    return sorted((piece.center().y, piece.height()) for piece in devices.pieces(cell, layer)
                  if piece.left <= left + 1e-6 and piece.right >= right - 1e-6)


def bottom_of(cell, layer):
    return min(piece.bottom for piece in devices.pieces(cell, layer))


def insert(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DTrans(x, y))))


port = ladder.port


def cut(cell, layer, x, y):
    """A lone 0.2 um via2 or via3 cut where the wires on both sides already enclose it."""
    box(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def outline(cell):
    """What a slice column takes from a comparator: its box, port labels and full-width rails."""
    return (cell.dbbox(), ports(cell), full_rails(cell), full_rails(cell, "met3"))


def within(sizes, prefix):
    """The devices of one instance of a slice's flattened netlist, by their own names."""
    return {name[len(prefix):]: size for name, size in sizes.items() if name.startswith(prefix)}


def draw_filler(layout, name="risa_logic_filler"):
    """The NMOS slice's stand-in for the inverters: rails, well and the two t/tb tracks."""
    cell = layout.create_cell(name)
    row.Row(cell, risa_inverters.WIDTH)
    row.track(cell, row.T_LEFT, 0, risa_inverters.WIDTH)
    row.track(cell, row.TB_LEFT, 0, risa_inverters.WIDTH)
    return cell


class Plan:
    """Heights that every slice kind shares, and the blocks drawn so far in one layout.

    The heights come from the widest ladder segment of the three kinds and from the
    PMOS comparator, so that any two slices abut whatever their own sizes.
    """

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.sampler_parts = None
        self.sizes = {name: devices.netlist_sizes(name) for name in KINDS}
        self.rows = ladder.Rows(max(sizes["xsegment"][1] for sizes in self.sizes.values()))
        self.vin_bus_y = on_grid(self.rows.top + VIN_GAP)
        self.riser_y = on_grid(self.vin_bus_y + RISER_GAP)
        self.sampler_y = on_grid(self.riser_y + SAMPLER_GAP)

        sampler = self.sampler(self.sizes["risa_slice_p"])
        comparator_p = self.comparator("risa_slice_p")
        comparator_n = self.comparator("risa_slice_n")

        # comparators
        # The PMOS comparator's bottom rail is vdd and the NMOS one's is vss. They would meet
        # where a PMOS slice abuts an NMOS one, so the NMOS comparators sit a rail higher.
        plate_top = max(piece.top for piece in devices.pieces(sampler, "capm"))
        p_met3 = bottom_of(comparator_p, "met3")
        p_base = on_grid(self.sampler_y + plate_top + PLATE_CLEARANCE - p_met3 + 0.05)
        p_rail = full_rails(comparator_p)[0]
        n_rail = full_rails(comparator_n)[0]
        shift = max(p_rail[0] + p_rail[1] / 2 - (n_rail[0] - n_rail[1] / 2) + RAIL_SPACE,
                    p_met3 - bottom_of(comparator_n, "met3"))
        self.comparator_y = {"p": p_base, "n": on_grid(p_base + shift)}
        self.p_top = p_base + comparator_p.dbbox().top
        self.n_top = self.comparator_y["n"] + comparator_n.dbbox().top

        # logic row and clocks
        self.logic_y = on_grid(self.p_top + OUTPUT_GAP)
        self.logic_top = self.logic_y + row.HEIGHT
        if self.n_top + CROSSING_GAP + 0.5 > self.logic_y:
            raise ValueError(f"the NMOS comparator reaches {self.n_top:g} um, too close to the logic row")
        self.clock_y = {"clk_p": on_grid(self.logic_top + CLOCK_GAP)}
        self.clock_y["clk_n"] = on_grid(self.clock_y["clk_p"] + CLOCK_PITCH)
        self.height = on_grid(self.clock_y["clk_n"] + CLOCK_WIDTH / 2)

    # blocks, drawn once a layout
    def block(self, name, draw):
        if name not in self.cells:
            self.cells[name] = draw(name)
        return self.cells[name]

    def sampler(self, sizes):
        vin = within(sizes, "xsamplevin_")
        if within(sizes, "xsampletap_") != vin:
            raise ValueError("the vin and tap samplers differ in size")
        parts = {name: devices.device(*size) for name, size in vin.items()}
        if self.sampler_parts not in (None, parts):
            raise ValueError("two slice kinds ask for samplers of different sizes")
        self.sampler_parts = parts
        return self.block("risa_sampler", lambda name: draw_sampler(self.layout, name, parts))

    def comparator(self, slice_name):
        kind, name, _ = KINDS[slice_name]
        sizes = within(self.sizes[slice_name], "xcomparator_")
        if kind == "n":
            return self.block(name, lambda name: draw_comparator_n(self.layout, name, sizes))
        cell = self.block(name, lambda name: draw_comparator_p(self.layout, name, sizes))
        reference = self.cells.get("risa_comparator_p")
        if reference is not None and outline(cell) != outline(reference):
            raise ValueError(f"{name} differs from risa_comparator_p in its outline, ports or rails")
        return cell

    def inverters(self, slice_name):
        # The inverters' block reads risa_slice_p's sizes, so every PMOS kind must agree with it.
        names = risa_inverters.INSTANCES
        own = {name: self.sizes[slice_name][name] for name in names}
        reference = {name: self.sizes["risa_slice_p"][name] for name in names}
        if own != reference:
            raise ValueError(f"{slice_name}: output inverters differ from risa_slice_p's")
        return self.block("risa_inverters", lambda name: draw_inverters(self.layout, name))

    def logic(self, kind, slice_name):
        first = self.inverters(slice_name) if kind == "p" else \
            self.block("risa_logic_filler", lambda name: draw_filler(self.layout, name))
        latch = self.block("risa_latch", lambda name: draw_latch(self.layout, name))
        mux = self.block("risa_mux", lambda name: draw_mux(self.layout, name))
        return first, latch, mux


class Slice:
    """One slice column: ladder segment, samplers, comparator, logic row, clocks and straps."""

    def __init__(self, plan, name):
        self.plan = plan
        self.name = name
        self.kind, _, self.clock = KINDS[name]
        layout = plan.layout
        sizes = plan.sizes[name]
        self.segment = ladder.segment(devices.device(*sizes["xsegment"]))
        self.ladder = ladder.draw_segment(layout, self.segment, plan.rows)
        self.sampler = plan.sampler(sizes)
        self.comparator = plan.comparator(name)
        self.first, self.latch, self.mux = plan.logic(self.kind, name)
        self.comparator_y = plan.comparator_y[self.kind]
        self.sampler_ports = ports(self.sampler)
        self.cell = layout.create_cell(name)

        self.place_blocks()
        self.sampler_inputs()
        self.hold_nodes()
        self.clocks()
        if self.kind == "p":
            self.pmos_outputs()
        else:
            self.nmos_outputs()
        self.rails = self.find_rails()
        self.straps()
        self.port_labels()

    def comparator_port(self, name):
        layer, x, y = ports(self.comparator)[name]
        return layer, x, self.comparator_y + y

    # placement
    def place_blocks(self):
        cell, plan = self.cell, self.plan
        insert(cell, self.ladder, 0, 0)

        # vin and tap samplers side by side in the same orientation, never mirrored,
        # so both comparator inputs see the same cell
        for offset in [0, HALF]:
            insert(cell, self.sampler, offset, plan.sampler_y)

        # comparator, with its own well and substrate rings around every device
        insert(cell, self.comparator, 0, self.comparator_y)

        # logic row
        for block, x in [(self.first, 0), (self.latch, LATCH_X), (self.mux, MUX_X)]:
            insert(cell, block, x, plan.logic_y)

    # wiring
    def sampler_inputs(self):
        """Each input climbs the same met3 riser, vin from the bus below and tap from the segment's head."""
        cell, plan = self.cell, self.plan
        _, in_x, in_y = self.sampler_ports["in"]
        for offset in [0, HALF]:
            x = offset + in_x
            via_stack(cell, x, plan.sampler_y + in_y, "met1", "met3")
            path(cell, "met3", [(x, plan.riser_y), (x, plan.sampler_y + in_y)], WIRE)

        # vin bus across the column, dropping to the riser on met2
        box(cell, "met2", 0, plan.vin_bus_y - WIRE / 2, PITCH, plan.vin_bus_y + WIRE / 2)
        devices.cut_array(cell, "via2", in_x, plan.riser_y)
        path(cell, "met2", [(in_x, plan.vin_bus_y), (in_x, plan.riser_y)], WIRE)

        # the tap sampler reads the segment's upper end
        centre = plan.rows.centre
        if not shapes_at(self.ladder, "met1", TAP_X, centre):
            raise ValueError(f"the tap riser at {TAP_X:g} um misses the segment's head")
        via_stack(cell, TAP_X, centre, "met1", "met3")
        path(cell, "met3", [(TAP_X, centre), (TAP_X, plan.riser_y), (HALF + in_x, plan.riser_y)], WIRE)

        # the ladder's ring rail up to the samplers' own vss
        _, _, vss_y = self.sampler_ports["vss"]
        for x in [risa_sampler.VSS_COLUMN, HALF + risa_sampler.VSS_COLUMN]:
            devices.cut_array(cell, "via", x, plan.rows.ring_top)
            path(cell, "met1", [(x, plan.rows.ring_top), (x, plan.sampler_y + vss_y)], 0.2)

    def hold_nodes(self):
        """Straight met4 drops from each hold plate to its comparator input.

        The two drops are equally long and mirrored about the column's centre, and nothing
        else runs in the gap between the samplers and the comparator.
        """
        cell, plan = self.cell, self.plan
        _, out_x, out_y = self.sampler_ports["out"]
        plate = shapes_at(self.sampler, "met4", out_x, out_y)[0]
        start = plan.sampler_y + plate.top - 0.5
        for name, offset in [("plus", 0), ("minus", HALF)]:
            layer, x, y = self.comparator_port(name)
            inside = x - offset
            if not plate.left + HOLD_WIDTH / 2 <= inside <= plate.right - HOLD_WIDTH / 2:
                raise ValueError(f"{name} at {inside:g} um misses the hold plate")
            if layer == "met4":
                path(cell, "met4", [(x, start), (x, y)], HOLD_WIDTH)
            else:
                path(cell, "met4", [(x, start), (x, y + 0.1)], HOLD_WIDTH)
                via_stack(cell, x, y + 0.1, layer, "met4")

    def clocks(self):
        """clk_p and clk_n across the column on met4, and a drop from this kind's own clock.

        The drop runs on the comparator's axis of symmetry to the middle of its clock track,
        so both halves of the comparator see the same wire. The hold nodes are all below.
        """
        cell, plan = self.cell, self.plan
        for y in plan.clock_y.values():
            box(cell, "met4", 0, y - CLOCK_WIDTH / 2, PITCH, y + CLOCK_WIDTH / 2)

        layer, _, y = ports(self.comparator)["clk"]
        track = shapes_at(self.comparator, layer, HALF, y)[0]
        target = self.comparator_y + track.center().y
        start = plan.clock_y[self.clock]
        if self.clock == "clk_n":
            # under clk_p on met3
            below = on_grid(plan.clock_y["clk_p"] - CLOCK_PITCH)
            cut(cell, "via3", HALF, start)
            path(cell, "met3", [(HALF, start), (HALF, below)], JUMPER_WIDTH)
            cut(cell, "via3", HALF, below)
            start = below
        path(cell, "met4", [(HALF, target), (HALF, start)], CLOCK_WIDTH)
        if layer == "met3":
            cut(cell, "via3", HALF, target)
        else:
            via_stack(cell, HALF, target, layer, "met4")

    def pmos_outputs(self):
        """outp and outm up through the gap to the inverters' inputs, which hang down on met1."""
        cell, plan = self.cell, self.plan
        inverter_ports = ports(self.first)
        gap_y = self.plan.p_top + GAP_TRACK
        for name in ["outp", "outm"]:
            _, x, y = self.comparator_port(name)
            _, target_x, _ = inverter_ports[name]
            pad = shapes_at(self.first, "met1", target_x, 0.05)[0]
            # the comparator's own wire width, so that no step is left at its end
            width = shapes_at(self.comparator, "met3", x, y - self.comparator_y)[0].width()
            path(cell, "met3", [(x, y), (x, gap_y), (target_x, gap_y)], width)
            via_stack(cell, target_x, gap_y, "met1", "met3")
            box(cell, "met1", pad.left, gap_y, pad.right, plan.logic_y + 0.2)

        # comparator vss rail up to the logic row's
        for x in BRIDGES:
            box(cell, "met2", x - BRIDGE_WIDTH / 2, plan.p_top - 0.2, x + BRIDGE_WIDTH / 2,
                plan.logic_y + row.VSS_Y)

    def nmos_outputs(self):
        """outp and outm straight to the latch's set_b and reset_b tracks, through the filler.

        outp climbs to set_b. outm must pass it, so it crosses under on met2 in the gap
        and climbs to reset_b on the far side, above the end of outp.
        """
        cell, plan = self.cell, self.plan
        set_y = plan.logic_y + row.track_y(row.SET)
        reset_y = plan.logic_y + row.track_y(row.RESET)
        latch_edge = LATCH_X + WIRE
        _, outp_x, outp_y = self.comparator_port("outp")
        _, outm_x, outm_y = self.comparator_port("outm")
        path(cell, "met3", [(outp_x, outp_y), (outp_x, set_y), (latch_edge, set_y)], row.TRACK_WIDTH)

        crossing_y = self.comparator_y + self.comparator.dbbox().top + CROSSING_GAP
        climb_x = outp_x - CLIMB_OFFSET
        width = shapes_at(self.comparator, "met3", outm_x, outm_y - self.comparator_y)[0].width()
        path(cell, "met3", [(outm_x, outm_y), (outm_x, crossing_y)], width)
        devices.cut_array(cell, "via2", outm_x, crossing_y)
        path(cell, "met2", [(outm_x, crossing_y), (climb_x, crossing_y)], WIRE)
        devices.cut_array(cell, "via2", climb_x, crossing_y)
        path(cell, "met3", [(climb_x, crossing_y), (climb_x, reset_y), (latch_edge, reset_y)], row.TRACK_WIDTH)

    # supplies
    def find_rails(self):
        """Every vdd and vss rail across the column: (net, y, width), bottom to top."""
        plan = self.plan
        found = [("vss", y, width) for y, width in full_rails(self.ladder, width=PITCH)]
        named = {y: name for name, (layer, x, y) in self.sampler_ports.items() if layer == "met2"}
        for y, width in full_rails(self.sampler):
            net = named.get(on_grid(y), "vss")
            if net in ("vdd", "vss"):
                found.append((net, plan.sampler_y + y, width))
        comparator_ports = ports(self.comparator)
        for y, width in full_rails(self.comparator):
            for net in ("vdd", "vss"):
                if abs(comparator_ports[net][2] - y) < width / 2:
                    found.append((net, self.comparator_y + y, width))
        found.append(("vss", plan.logic_y + row.VSS_Y, row.RAIL_WIDTH))
        found.append(("vdd", plan.logic_y + row.VDD_Y, row.RAIL_WIDTH))
        return sorted(found, key=lambda rail: rail[1])

    def straps(self):
        """A met4 strap for each supply, so that every vdd and vss piece of the column is joined inside it.

        vss rises at the right edge from the tap sampler's own bottom-plate strap, and vdd at
        the left edge beside the vin sampler's top plate, from the samplers' vdd rail. Each
        drops a via stack on every rail of its net above its start.
        """
        cell, plan = self.cell, self.plan
        metal = sorted(devices.pieces(self.sampler, "met4"), key=lambda piece: piece.left)
        plate, strip = metal[0], metal[-1]
        vdd_x = on_grid(plate.left - PLATE_SPACE - VDD_STRAP_WIDTH / 2)
        if vdd_x - VDD_STRAP_WIDTH / 2 < 0.15:
            raise ValueError("the vdd strap no longer fits beside the hold plate")
        _, _, sampler_vdd = self.sampler_ports["vdd"]
        pad = devices.snap(devices.pad_size("met4", 0.0)) / 2

        self.strap_x = {"vss": on_grid(HALF + strip.center().x), "vdd": vdd_x}
        starts = {"vss": plan.sampler_y + strip.bottom, "vdd": plan.sampler_y + sampler_vdd - pad}
        widths = {"vss": strip.width(), "vdd": VDD_STRAP_WIDTH}
        for net, x in self.strap_x.items():
            stops = [y for rail_net, y, _ in self.rails if rail_net == net and y >= starts[net]]
            box(cell, "met4", x - widths[net] / 2, starts[net], x + widths[net] / 2, max(stops) + pad)
            for y in stops:
                via_stack(cell, x, y, "met2", "met4")

    # ports
    def port_labels(self):
        cell, plan = self.cell, self.plan
        port(cell, "met2", "vin", PORT_INSET, plan.vin_bus_y)
        port(cell, "met1", "below", PORT_INSET / 2, plan.rows.centre)
        port(cell, "met1", "tap", PITCH - PORT_INSET / 2, plan.rows.centre)
        for name in ["track", "track_b"]:
            _, _, y = self.sampler_ports[name]
            port(cell, "met2", name, PORT_INSET, plan.sampler_y + y)
        port(cell, "met4", self.clock, PORT_INSET, plan.clock_y[self.clock])

        # t and tb leave at the left edge, where the slice below takes them as sel and selb
        for name, index in [("t", row.T_LEFT), ("tb", row.TB_LEFT)]:
            port(cell, "met3", name, PORT_INSET, plan.logic_y + row.track_y(index))
        mux_ports = ports(self.mux)
        for name in ["sel", "selb"]:
            _, _, y = mux_ports[name]
            port(cell, "met3", name, PITCH - PORT_INSET, plan.logic_y + y)
        _, x, y = mux_ports["onehot"]
        port(cell, "met3", "onehot", MUX_X + x, plan.logic_y + y - 0.1)
        port(cell, "met2", "vss", PORT_INSET, plan.logic_y + row.VSS_Y)
        port(cell, "met2", "vdd", PORT_INSET, plan.logic_y + row.VDD_Y)


def draw_slice(plan, name):
    """Draw one slice kind into plan's layout and return it; its cell is .cell."""
    if name not in KINDS:
        raise ValueError(f"{name}: not a slice kind ({', '.join(KINDS)})")
    return Slice(plan, name)


def edge(cell, layer, x):
    """Bottom and top of every piece of a layer that reaches the column edge at x."""
    spot = db.Region(db.DBox(x - 0.001, -1.0, x + 0.001, 1000.0).to_itype(devices.DBU))
    found = (devices.region(cell, layer).merged() & spot).merged()
    return sorted((round(piece.bbox().to_dtype(devices.DBU).bottom, 3), round(piece.bbox().to_dtype(devices.DBU).top, 3))
                  for piece in found.each())


def interface(drawn):
    """What a neighbour meets at either edge, and the port labels, as text lines."""
    cell = drawn.cell
    lines = [f"{drawn.name}: {PITCH:g} um wide, {drawn.plan.height:g} um high"]
    for layer in ["nwell", "tap"] + devices.METALS:
        left, right = edge(cell, layer, 0.0), edge(cell, layer, PITCH)
        if left != right:
            raise ValueError(f"{drawn.name}: its {layer} differs at the two edges")
        if left:
            lines.append(f"  {layer:6} " + ", ".join(f"{bottom:g} to {top:g}" for bottom, top in left))
    for name, (layer, x, y) in sorted(ports(cell).items(), key=lambda item: item[1][2]):
        lines.append(f"  port {name} {layer} ({x:g}, {y:g})")
    return lines


def write(layout, cell, target):
    """Write one cell and its children, whatever else the layout holds."""
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.select_cell(cell.cell_index())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(KINDS), help="slice kinds to draw (default: all)")
    parser.add_argument("--interface", action="store_true", help="print each kind's full-width wires and ports")
    arguments = parser.parse_args()
    layout = devices.new_layout()
    plan = Plan(layout)
    for name in arguments.cells:
        drawn = draw_slice(plan, name)
        target = BUILD / f"{name}.gds"
        write(layout, drawn.cell, target)
        print(f"{name}: {PITCH:g} x {plan.height:g} um in {target}")
        if arguments.interface:
            print("\n".join(interface(drawn)))


if __name__ == "__main__":
    main()
