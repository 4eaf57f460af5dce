"""risa_mux: two transmission gates in the logic row, t and tb from the latch, sel and selb from the right."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_logic_row as row  # noqa: E402
from risa_logic_row import ONEHOT, RESET, T_LEFT, T_RIGHT, TB_LEFT, TB_RIGHT, lane, pick, track, track_y  # noqa: E402

WIDTH = 6.5
FIRST_COLUMN = 1.0
INSTANCES = ["xselnfet", "xselpfet", "xthrunfet", "xthrupfet"]

# The gate tracks take the places of the latch's left-hand t and tb tracks, so that the
# multiplexer's right edge meets the latch of the slice above.
SEL = T_LEFT
SELB = TB_LEFT
# a met1 stub of the thru nfet's gate, below both select tracks
SELB_LOW = RESET


def draw_mux(layout, name="risa_mux"):
    """Draw the multiplexer into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)
    sizes = row.read_sizes("risa_mux")
    block = row.Row(cell, WIDTH)

    # columns by drain: the tb gate on the left, the t gate on the right
    nfet = pick(sizes, "xselnfet")
    pitch = row.column_pitch(layout, nfet)
    tb_gate = block.column(FIRST_COLUMN, nfet, pick(sizes, "xselpfet"))
    t_gate = block.column(FIRST_COLUMN + pitch, pick(sizes, "xthrunfet"), pick(sizes, "xthrupfet"))
    for column in [tb_gate, t_gate]:
        column.close_far_pads()

    # sources and drains
    onehot_x = [column.to_track("n", "left", ONEHOT, through=True) for column in [tb_gate, t_gate]]
    tb_x = tb_gate.to_track("n", "right", TB_RIGHT, through=True)
    t_x = t_gate.to_track("n", "right", T_RIGHT, through=True)
    block.edge_track(TB_RIGHT, tb_x, "left", "tb")
    block.edge_track(T_RIGHT, t_x, "left", "t")
    onehot_y = track(cell, ONEHOT, *onehot_x)

    # onehot leaves upwards on met3, over the pfets
    middle = (tb_gate.right + t_gate.left) / 2
    devices.path(cell, "met3", [(middle, onehot_y), (middle, row.HEIGHT - row.TRACK_WIDTH / 2)], row.TRACK_WIDTH)
    devices.label(cell, "met3", "onehot", middle, row.HEIGHT - 0.2)

    # sel gates
    tb_gate.gate_line("n", track_y(SEL))
    sel_x = tb_gate.stub(track_y(SEL), "left")
    t_gate.gate_line("p", track_y(SEL))
    t_gate.stub(track_y(SEL), "right")
    block.edge_track(SEL, sel_x, "right", "sel")

    # selb gates, joined on met2 in the gap between the columns
    tb_gate.gate_line("p", track_y(SELB))
    selb_x = tb_gate.stub(track_y(SELB), "right", x_end=middle)
    t_gate.gate_line("n", track_y(SELB_LOW))
    t_gate.stub(track_y(SELB_LOW), "left", to_track=False, x_end=middle)
    lane(cell, middle, track_y(SELB_LOW), track_y(SELB))
    block.edge_track(SELB, selb_x, "right", "selb")
    return cell


def main():
    row.build("risa_mux", INSTANCES)
    layout = devices.new_layout()
    cell = draw_mux(layout)
    row.write(layout, cell, "risa_mux")


if __name__ == "__main__":
    main()
