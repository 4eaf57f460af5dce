"""Logic row of a slice column: shared rails, device columns and met3 tracks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, device, label, path, via_stack  # noqa: E402


def read_sizes(cell):
    return {name: device(*size) for name, size in devices.netlist_sizes(cell).items()}


def pick(sizes, name):
    if name not in sizes:
        raise KeyError(f"no instance {name} in the flattened schematic")
    return sizes[name]


def build(cell, names):
    """Draw the device variants of the named instances that are still missing."""
    sizes = read_sizes(cell)
    devices.build([pick(sizes, name) for name in names])


# row geometry (um)
# Every logic block shares these heights, so blocks abut side by side into one row.
VSS_Y = 0.4
RAIL_WIDTH = 0.48
TRACK_BOTTOM = 3.3
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
PFET_Y = 8.0
# ring height of a 0.84 um pfet; Column refuses a pfet whose ring misses the vdd rail
RING_HEIGHT_P = 2.5
VDD_Y = PFET_Y + RING_HEIGHT_P
HEIGHT = VDD_Y + 0.3
NWELL_MARGIN = 0.265

# column spacing
# The gap beside each device holds one stack of vias from a gate stub, or two met2 jumpers.
COLUMN_GAP = 1.02
STACK_OFFSET = 0.45
LANE_WIDTH = 0.2
LANE_SHIFT = 0.02
STUB_WIDTH = 0.26


def column_pitch(layout, variant):
    """Device outline width plus the gap, from the drawn device."""
    outline = devices.terminals(devices.master(layout, variant), variant)["outline"][0].box
    return outline.width() + COLUMN_GAP


def track_y(index):
    return round(TRACK_BOTTOM + index * TRACK_PITCH, 3)


# the tracks that line up across the logic row
SET = 0
RESET = 1
T_LEFT = 2
TB_LEFT = 3
T_RIGHT = 4
TB_RIGHT = 5
ONEHOT = 6


# cuts
def via1(cell, x, y):
    devices.cut_array(cell, "via", x, y)


def via2(cell, x, y):
    """A via2 with its met2 pad; the met3 track it lands on gives the met3 area."""
    half = 0.1
    box(cell, "via2", x - half, y - half, x + half, y + half)
    box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "met3", x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)


def track(cell, index, x1, x2):
    y = track_y(index)
    box(cell, "met3", min(x1, x2), y - TRACK_WIDTH / 2, max(x1, x2), y + TRACK_WIDTH / 2)
    return y


def lane(cell, x, y1, y2):
    path(cell, "met2", [(x, y1), (x, y2)], LANE_WIDTH)


class Column:
    """One nfet under one pfet, both with their own guard rings, gates on one vertical line."""

    def __init__(self, cell, x, nfet, pfet, orientation="r0"):
        self.cell = cell
        self.n = devices.place(cell, nfet, x, VSS_Y, orientation)
        self.p = devices.place(cell, pfet, x, PFET_Y, orientation)
        outline = self.n["outline"][0].box
        ring_top = self.p["outline"][0].box.top
        if abs(ring_top - VDD_Y) > 1e-6:
            raise ValueError(f"{pfet.name}: ring top at {ring_top:g} um, the vdd rail at {VDD_Y:g} um")
        if outline.top + 0.3 > TRACK_BOTTOM:
            raise ValueError(f"{nfet.name}: ring top at {outline.top:g} um reaches the tracks")
        self.left = outline.left
        self.right = outline.right
        self.width = outline.width()
        self.gate_x = outline.center().x

        # ring ties under the rails
        for x_tie in [self.left + 0.2, self.right - 0.2]:
            via_stack(cell, x_tie, devices.ring_side(self.n, "bottom").box.center().y, "li1", "met2")
            via_stack(cell, x_tie, devices.ring_side(self.p, "top").box.center().y, "li1", "met2")

    # strips
    def strip(self, pins, side):
        strips = sorted(pins["source"] + pins["drain"], key=lambda pin: pin.box.center().x)
        return strips[0] if side == "left" else strips[-1]

    def strip_via(self, which, side):
        """A via1 on a source or drain strip, moved outwards so that the two pads keep met1 spacing."""
        pins = self.n if which == "n" else self.p
        strip = self.strip(pins, side).box
        shift = -LANE_SHIFT if side == "left" else LANE_SHIFT
        x = round(strip.center().x + shift, 3)
        y = round(strip.center().y, 3)
        via1(self.cell, x, y)
        return x, y

    def to_rail(self, which, side):
        """A source strip straight to its rail on met2."""
        x, y = self.strip_via(which, side)
        rail = VSS_Y if which == "n" else VDD_Y
        lane(self.cell, x, y, rail)

    def to_track(self, which, side, index, through=False):
        """A strip down or up to a track; through joins the nfet and pfet strips on one lane."""
        x, y = self.strip_via(which, side)
        target = track_y(index)
        lane(self.cell, x, y, target)
        if through:
            other = "p" if which == "n" else "n"
            x_other, y_other = self.strip_via(other, side)
            lane(self.cell, x, target, y_other)
        via2(self.cell, x, target)
        return x

    # gates
    def gate_pad(self, which):
        pins = self.n if which == "n" else self.p
        pads = sorted(pins["gate"], key=lambda pin: pin.box.center().y)
        # the pad that faces the channel
        return pads[-1] if which == "n" else pads[0]

    def far_gate_pad(self, which):
        pins = self.n if which == "n" else self.p
        pads = sorted(pins["gate"], key=lambda pin: pin.box.center().y)
        return pads[0] if which == "n" else pads[-1]

    def close_far_pads(self):
        devices.extend_pad(self.cell, self.far_gate_pad("n"), "down")
        devices.extend_pad(self.cell, self.far_gate_pad("p"), "up")

    def gate_line(self, which, y):
        """The gate pad facing the channel, on met1 up or down to height y."""
        pad = self.gate_pad(which).box
        if which == "n":
            box(self.cell, "met1", pad.left, pad.bottom, pad.right, y + STUB_WIDTH / 2)
        else:
            box(self.cell, "met1", pad.left, y - STUB_WIDTH / 2, pad.right, pad.top)

    def joined_gates(self):
        """Both gates of the column on one met1 line across the channel."""
        top = self.gate_pad("p").box
        bottom = self.gate_pad("n").box
        box(self.cell, "met1", bottom.left, bottom.bottom, top.right, top.top)

    def stub(self, y, side, to_track=True, x_end=None):
        """A met1 stub from the gate line into the gap on one side; returns the stack's x."""
        if x_end is None:
            x_end = self.left - STACK_OFFSET if side == "left" else self.right + STACK_OFFSET
        path(self.cell, "met1", [(self.gate_x, y), (x_end, y)], STUB_WIDTH)
        via1(self.cell, x_end, y)
        if to_track:
            via2(self.cell, x_end, y)
        return x_end


class Row:
    """Rails and well of one logic block, width um wide."""

    def __init__(self, cell, width):
        self.cell = cell
        self.width = width
        box(cell, "met2", 0, VSS_Y - RAIL_WIDTH / 2, width, VSS_Y + RAIL_WIDTH / 2)
        box(cell, "met2", 0, VDD_Y - RAIL_WIDTH / 2, width, VDD_Y + RAIL_WIDTH / 2)
        # one well across the full width, so neighbouring blocks merge their wells
        box(cell, "nwell", 0, PFET_Y - NWELL_MARGIN, width, VDD_Y + NWELL_MARGIN)
        label(cell, "met2", "vss", width / 2, VSS_Y)
        label(cell, "met2", "vdd", width / 2, VDD_Y)

    def column(self, x, nfet, pfet, orientation="r0"):
        return Column(self.cell, x, nfet, pfet, orientation)

    def edge_track(self, index, x, side, name=None):
        """A track from x to the left or right edge, labelled there."""
        end = 0 if side == "left" else self.width
        y = track(self.cell, index, x, end)
        if name:
            inset = 0.2 if side == "left" else -0.2
            label(self.cell, "met3", name, end + inset, y)
        return y


def write(layout, cell, name):
    devices.write_check(layout, cell, name)
