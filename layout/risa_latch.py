"""risa_latch: NAND SR latch in the logic row, the t and tb gates mirrored about the centre."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_logic_row as row  # noqa: E402
from risa_logic_row import RESET, SET, T_LEFT, T_RIGHT, TB_LEFT, TB_RIGHT, lane, pick, track_y, via2  # noqa: E402

WIDTH = 12.0
FIRST_COLUMN = 1.0
JUMPER_PITCH = 0.6

# columns from left to right, each gate shared by one nfet and one pfet
# The tb half is the t half mirrored, so both outputs see the same wiring.
PAIRS = [("xtnset", "xtpset", "r0"), ("xtnfb", "xtpfb", "r0"),
         ("xbnfb", "xbpfb", "m90"), ("xbnreset", "xbpreset", "m90")]
INSTANCES = [instance for pair in PAIRS for instance in pair[:2]]


def draw_latch(layout, name="risa_latch"):
    """Draw the latch into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)
    sizes = row.read_sizes("risa_latch")
    block = row.Row(cell, WIDTH)

    # columns
    pitch = row.column_pitch(layout, pick(sizes, "xtnset"))
    columns = [block.column(FIRST_COLUMN + index * pitch, pick(sizes, n), pick(sizes, p), orientation)
               for index, (n, p, orientation) in enumerate(PAIRS)]
    set_column, t_feedback, tb_feedback, reset_column = columns
    for column in columns:
        column.joined_gates()
        column.close_far_pads()

    # outputs
    set_column.to_track("n", "left", T_LEFT, through=True)
    t_feedback.to_track("p", "left", T_LEFT)
    reset_column.to_track("n", "right", TB_LEFT, through=True)
    tb_feedback.to_track("p", "right", TB_LEFT)

    # nfet stacks
    for upper, lower in [(set_column, t_feedback), (reset_column, tb_feedback)]:
        outer = "right" if upper is set_column else "left"
        inner = "left" if upper is set_column else "right"
        x1, y1 = upper.strip_via("n", outer)
        x2, y2 = lower.strip_via("n", inner)
        devices.path(cell, "met2", [(x1, y1), (x2, y2)], row.LANE_WIDTH)
        lower.to_rail("n", "right" if lower is t_feedback else "left")

    # pull-ups to vdd
    set_column.to_rail("p", "right")
    t_feedback.to_rail("p", "right")
    tb_feedback.to_rail("p", "left")
    reset_column.to_rail("p", "left")

    # gates
    set_x = set_column.stub(track_y(SET), "left")
    block.edge_track(SET, set_x, "left", "set_b")
    reset_x = reset_column.stub(track_y(RESET), "right")
    block.edge_track(RESET, reset_x, "left", "reset_b")
    t_feedback.stub(track_y(TB_LEFT), "left")
    tb_feedback.stub(track_y(T_LEFT), "right")

    # t and tb leave on the left for the multiplexer of the slice below, and on the
    # right, two tracks higher, for this slice's multiplexer
    t_jumper = reset_x
    tb_jumper = reset_x + JUMPER_PITCH
    for jumper, low, high, text in [(t_jumper, T_LEFT, T_RIGHT, "t"), (tb_jumper, TB_LEFT, TB_RIGHT, "tb")]:
        via2(cell, jumper, track_y(low))
        lane(cell, jumper, track_y(low), track_y(high))
        via2(cell, jumper, track_y(high))
        block.edge_track(low, jumper, "left", text)
        block.edge_track(high, jumper, "right", text)
        # The right-hand pieces stay short of met3's minimum area when the latch is checked
        # alone, so each reaches back past its jumper.
        row.track(cell, high, jumper - JUMPER_PITCH / 2, jumper)
    return cell


def main():
    row.build("risa_latch", INSTANCES)
    layout = devices.new_layout()
    cell = draw_latch(layout)
    row.write(layout, cell, "risa_latch")


if __name__ == "__main__":
    main()
