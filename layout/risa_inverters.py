"""risa_inverters: the PMOS slice's two output inverters, left of the latch in the logic row."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_logic_row as row  # noqa: E402
from risa_logic_row import RESET, SET, T_LEFT, TB_LEFT, pick, track  # noqa: E402

# The three blocks of a PMOS slice's logic row fill the 26 um column exactly.
WIDTH = 7.5
FIRST_COLUMN = 1.5
INSTANCES = ["xsetn", "xsetp", "xresetn", "xresetp"]


def draw_inverters(layout, name="risa_inverters"):
    """Draw both inverters into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)
    sizes = row.read_sizes("risa_slice_p")
    block = row.Row(cell, WIDTH)

    nfet = pick(sizes, "xsetn")
    pitch = row.column_pitch(layout, nfet)
    inverters = [("xsetn", "xsetp", SET, "outp", "set_b"), ("xresetn", "xresetp", RESET, "outm", "reset_b")]
    for index, (n, p, output_track, input_name, output_name) in enumerate(inverters):
        column = block.column(FIRST_COLUMN + index * pitch, pick(sizes, n), pick(sizes, p))
        column.to_rail("n", "left")
        column.to_rail("p", "left")
        x = column.to_track("n", "right", output_track, through=True)
        block.edge_track(output_track, x, "right", output_name)

        # the input comes up from the comparator below, on met1 under the vss rail
        column.joined_gates()
        devices.extend_pad(cell, column.far_gate_pad("p"), "up")
        pad = column.far_gate_pad("n").box
        devices.box(cell, "met1", pad.left, 0, pad.right, pad.top)
        devices.label(cell, "met1", input_name, pad.center().x, 0.1)

    # the latch's t and tb pass through to the multiplexer of the slice below
    track(cell, T_LEFT, 0, WIDTH)
    track(cell, TB_LEFT, 0, WIDTH)
    return cell


def main():
    row.build("risa_slice_p", INSTANCES)
    layout = devices.new_layout()
    cell = draw_inverters(layout)
    row.write(layout, cell, "risa_inverters")


if __name__ == "__main__":
    main()
