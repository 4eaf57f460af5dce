"""risa_sampler: series resistor, lvt transmission gate and 10 x 10 um hold capacitor, 13 um wide."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
from devices import box, device, label, label_pin, path, via_stack  # noqa: E402

WIDTH = 13.0

SERIES = device("res_high_po", 0.69, 5.3)
PASS_N = device("nfet_01v8_lvt", 2, 0.15)
PASS_P = device("pfet_01v8_lvt", 4, 0.35)
HOLD = device("cap_mim_m3_1", 10, 10)
VARIANTS = [SERIES, PASS_N, PASS_P, HOLD]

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


def centre_x(pin):
    return pin.box.center().x


def centre_y(pin):
    return pin.box.center().y


def rail(cell, layer, y, width, name=None):
    box(cell, layer, 0, y - width / 2, WIDTH, y + width / 2)
    if name:
        label(cell, layer, name, WIDTH / 2, y)


def draw_sampler(layout, name="risa_sampler"):
    """Draw one sampler into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)

    # devices
    series = devices.place(cell, SERIES, (WIDTH - 10.59) / 2, VSS_LOW, "r90")
    passp = devices.place(cell, PASS_P, 1.0, SWITCH_BOTTOM, "r90")
    middle = SWITCH_BOTTOM + passp["outline"][0].box.height() / 2
    passn = devices.place(cell, PASS_N, 8.3, middle - 1.58 / 2, "r90")
    hold = devices.place(cell, HOLD, (WIDTH - 11.86) / 2, HOLD_BOTTOM, "r0")

    # rails
    vss_high = devices.ring_side(passn, "top").box.center().y
    rail(cell, "met2", VSS_LOW, 0.48, "vss")
    rail(cell, "met2", TRACK, 0.3, "track")
    rail(cell, "met2", TRACK_B, 0.3, "track_b")
    rail(cell, "met2", SWITCH_BOTTOM, 0.3, "vdd")
    rail(cell, "met2", vss_high, 0.3)

    # substrate and well ties
    for x in [2.0, 6.0, 10.0]:
        via_stack(cell, x, VSS_LOW, "li1", "met2")
    for x in [2.0, 6.0]:
        via_stack(cell, x, SWITCH_BOTTOM, "li1", "met2")
    for x in [8.8, 11.2]:
        via_stack(cell, x, vss_high, "li1", "met2")
    path(cell, "met1", [(VSS_COLUMN, VSS_LOW), (VSS_COLUMN, vss_high)], 0.2)
    via_stack(cell, VSS_COLUMN, VSS_LOW, "met1", "met2")
    via_stack(cell, VSS_COLUMN, vss_high, "met1", "met2")

    # hold capacitor bottom plate to vss through a tab below the plate
    plate = hold["bottom"][0].box
    tab_x = plate.right - 0.6
    box(cell, "met3", tab_x - 0.25, vss_high - 0.25, tab_x + 0.25, plate.bottom + 0.05)
    via_stack(cell, tab_x, vss_high, "met2", "met3")

    # series node
    source_n = passn["source"][0]
    source_p = passp["source"][0]
    end = series["end1"][0] if centre_x(series["end1"][0]) > WIDTH / 2 else series["end2"][0]
    start = series["end2"][0] if end is series["end1"][0] else series["end1"][0]
    series_x = min(end.box.right - 0.2, source_n.box.right - 0.3)
    path(cell, "met1", [(series_x, centre_y(end)), (series_x, centre_y(source_n))], 0.2)
    source_p_x = 3.5
    path(cell, "met1", [(series_x, SERIES_BAR), (source_p_x, SERIES_BAR), (source_p_x, centre_y(source_p))], 0.2)

    # output node
    drain_n = passn["drain"][0]
    drain_p = passp["drain"][0]
    drain_p_x = 4.0
    drain_n_x = 10.0
    path(cell, "met1", [(drain_p_x, centre_y(drain_p)), (drain_p_x, DRAIN_BAR), (drain_n_x, DRAIN_BAR),
                        (drain_n_x, centre_y(drain_n))], 0.3)
    out_x = 6.5
    via_stack(cell, out_x, DRAIN_BAR, "met1", "met4")
    top = hold["top"][0].box
    path(cell, "met4", [(out_x, DRAIN_BAR), (out_x, top.bottom + 0.3)], 0.5)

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
    devices.build(VARIANTS)
    layout = db.Layout()
    layout.dbu = devices.DBU
    cell = draw_sampler(layout)
    devices.CHECK.mkdir(parents=True, exist_ok=True)
    target = devices.CHECK / "risa_sampler.gds"
    layout.write(str(target))
    size = cell.dbbox()
    print(f"risa_sampler: {size.width():.2f} x {size.height():.2f} um in {target}")


if __name__ == "__main__":
    main()
