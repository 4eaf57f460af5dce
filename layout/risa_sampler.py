"""risa_sampler: series resistor, lvt transmission gate and 10 x 10 um hold capacitor, 13 um wide."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, device, label, label_pin, path, via_stack  # noqa: E402

CELL = "risa_sampler"
WIDTH = 13.0

# rail centres (um)
VSS_LOW = 0.5
TRACK = 3.0
TRACK_B = 3.6
SWITCH_BOTTOM = 4.4
SERIES_BAR = 3.95
DRAIN_BAR = 6.9
HOLD_BOTTOM = 8.4

# columns (um)
TRACK_B_COLUMN = 0.45
TRACK_COLUMN = 12.2
VSS_COLUMN = 12.7
PFET_LEFT = 1.0
# The nfet's ring keeps its place beside the track column whatever its width.
NFET_RIGHT = 11.87
# The comparators' hold-node drops land on this x in the core, so the output via stays here.
OUT_X = 6.5

# strip wiring (um)
STRIP_INSET = 0.2
DRAIN_INSET = 0.5
TIE_SPACE = 0.7
TIE_MARGIN = 0.8
SWITCH_GAP = 1.0


def read_sizes():
    return {name: device(*size) for name, size in devices.netlist_sizes(CELL).items()}


def variants(sizes):
    found = {}
    for part, name in [("series", "xseries"), ("pass_n", "xpassn"), ("pass_p", "xpassp"), ("hold", "xhold")]:
        if name not in sizes:
            raise KeyError(f"no instance {name} in the flattened {CELL}")
        found[part] = sizes[name]
    return found


def centre_x(pin):
    return pin.box.center().x


def centre_y(pin):
    return pin.box.center().y


def size_of(layout, variant):
    return devices.outline(devices.master(layout, variant))


def rail(cell, layer, y, width, name=None):
    box(cell, layer, 0, y - width / 2, WIDTH, y + width / 2)
    if name:
        label(cell, layer, name, WIDTH / 2, y)


def on_grid(value):
    return round(round(value / devices.GRID) * devices.GRID, 3)


def spread(left, right, count):
    """count points evenly from left to right, on the 5 nm grid."""
    step = (right - left) / (count - 1)
    return [on_grid(left + index * step) for index in range(count)]


def draw_sampler(layout, name=CELL, sizes=None):
    """Draw one sampler into a new cell of layout and return the cell."""
    parts = variants(sizes or read_sizes())
    cell = layout.create_cell(name)

    # devices
    series_size = size_of(layout, parts["series"])
    series = devices.place(cell, parts["series"], (WIDTH - series_size.height()) / 2, VSS_LOW, "r90")
    passp = devices.place(cell, parts["pass_p"], PFET_LEFT, SWITCH_BOTTOM, "r90")
    middle = SWITCH_BOTTOM + passp["outline"][0].box.height() / 2
    # rotated, a device's outline height is its width
    n_size = size_of(layout, parts["pass_n"])
    passn = devices.place(cell, parts["pass_n"], NFET_RIGHT - n_size.height(), middle - n_size.width() / 2, "r90")
    hold_size = size_of(layout, parts["hold"])
    hold = devices.place(cell, parts["hold"], (WIDTH - hold_size.width()) / 2, HOLD_BOTTOM, "r0")
    if passp["outline"][0].box.right + SWITCH_GAP > passn["outline"][0].box.left:
        raise ValueError("the pfet runs into the nfet")

    # rails
    vss_high = devices.ring_side(passn, "top").box.center().y
    rail(cell, "met2", VSS_LOW, 0.48, "vss")
    rail(cell, "met2", TRACK, 0.3, "track")
    rail(cell, "met2", TRACK_B, 0.3, "track_b")
    rail(cell, "met2", SWITCH_BOTTOM, 0.3, "vdd")
    rail(cell, "met2", vss_high, 0.3)

    # series node
    source_n = passn["source"][0]
    source_p = passp["source"][0]
    end = series["end1"][0] if centre_x(series["end1"][0]) > WIDTH / 2 else series["end2"][0]
    start = series["end2"][0] if end is series["end1"][0] else series["end1"][0]
    series_x = min(end.box.right - STRIP_INSET, source_n.box.right - 0.3)
    path(cell, "met1", [(series_x, centre_y(end)), (series_x, centre_y(source_n))], 0.2)
    source_p_x = on_grid(source_p.box.right - STRIP_INSET)
    path(cell, "met1", [(series_x, SERIES_BAR), (source_p_x, SERIES_BAR), (source_p_x, centre_y(source_p))], 0.2)

    # substrate and well ties
    # The pfet's ring ties stay left of the source column, which crosses the ring's bottom side.
    ring = devices.ring_side(series, "bottom").box
    for x in spread(ring.left + TIE_MARGIN, ring.right - TIE_MARGIN, 3):
        via_stack(cell, x, VSS_LOW, "li1", "met2")
    ring = devices.ring_side(passp, "bottom").box
    for x in spread(ring.left + TIE_MARGIN, min(ring.right - TIE_MARGIN, source_p_x - TIE_SPACE), 2):
        via_stack(cell, x, SWITCH_BOTTOM, "li1", "met2")
    ring = devices.ring_side(passn, "top").box
    for x in spread(ring.left + 0.5, ring.right - 0.5, 2):
        via_stack(cell, x, vss_high, "li1", "met2")
    path(cell, "met1", [(VSS_COLUMN, VSS_LOW), (VSS_COLUMN, vss_high)], 0.2)
    via_stack(cell, VSS_COLUMN, VSS_LOW, "met1", "met2")
    via_stack(cell, VSS_COLUMN, vss_high, "met1", "met2")

    # hold capacitor bottom plate to vss through a tab below the plate
    plate = hold["bottom"][0].box
    tab_x = plate.right - 0.6
    box(cell, "met3", tab_x - 0.25, vss_high - 0.25, tab_x + 0.25, plate.bottom + 0.05)
    via_stack(cell, tab_x, vss_high, "met2", "met3")

    # output node
    drain_n = passn["drain"][0]
    drain_p = passp["drain"][0]
    drain_p_x = on_grid(drain_p.box.right - DRAIN_INSET)
    drain_n_x = on_grid(drain_n.box.center().x)
    if not drain_p_x < OUT_X < drain_n_x:
        raise ValueError("the drain bar no longer passes the output via")
    path(cell, "met1", [(drain_p_x, centre_y(drain_p)), (drain_p_x, DRAIN_BAR), (drain_n_x, DRAIN_BAR),
                        (drain_n_x, centre_y(drain_n))], 0.3)
    via_stack(cell, OUT_X, DRAIN_BAR, "met1", "met4")
    top = hold["top"][0].box
    path(cell, "met4", [(OUT_X, DRAIN_BAR), (OUT_X, top.bottom + 0.3)], 0.5)

    # gates
    gate_p = min(passp["gate"], key=centre_x)
    gate_n = max(passn["gate"], key=centre_x)
    path(cell, "met1", [(centre_x(gate_p), centre_y(gate_p)), (TRACK_B_COLUMN, centre_y(gate_p)),
                        (TRACK_B_COLUMN, TRACK_B)], 0.2)
    via_stack(cell, TRACK_B_COLUMN, TRACK_B, "met1", "met2")
    path(cell, "met1", [(centre_x(gate_n), centre_y(gate_n)), (TRACK_COLUMN, centre_y(gate_n)),
                        (TRACK_COLUMN, TRACK)], 0.2)
    via_stack(cell, TRACK_COLUMN, TRACK, "met1", "met2")
    devices.extend_pad(cell, max(passp["gate"], key=centre_x), "right")
    devices.extend_pad(cell, min(passn["gate"], key=centre_x), "left")

    # ports
    label_pin(cell, start, "in")
    label_pin(cell, hold["top"][0], "out")
    return cell


def main():
    sizes = read_sizes()
    devices.build(list(variants(sizes).values()))
    layout = devices.new_layout()
    cell = draw_sampler(layout, sizes=sizes)
    devices.write_check(layout, cell, CELL)


if __name__ == "__main__":
    main()
