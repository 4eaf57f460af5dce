"""risa_midscale: slices 14 to 17 as leaf cells between two end columns with the ladder's dummies."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_ladder as ladder  # noqa: E402
import risa_logic_row as row  # noqa: E402
import risa_slice  # noqa: E402
from devices import box, label  # noqa: E402
from risa_slice import PITCH, PORT_INSET, cut, insert, port  # noqa: E402

NAME = "risa_midscale"
TARGET = devices.ROOT / "build" / "layout" / f"{NAME}.gds"

SLICES = {14: "risa_slice_p", 15: "risa_slice_p", 16: "risa_slice_n", 17: "risa_slice_n"}

STRAP_WIDTH = 0.8
# The left straps keep 1.34 um from the first sampler's MIM layer (Magic's capm.11).
STRAP_SPACE = 0.8


class Midscale:
    """The core's floorplan: the end columns, the four slices and the supply straps."""

    def __init__(self, layout):
        self.layout = layout
        self.plan = risa_slice.Plan(layout)
        self.top = layout.create_cell(NAME)
        kinds = {name: risa_slice.draw_slice(self.plan, name) for name in dict.fromkeys(SLICES.values())}
        self.slices = {number: kinds[name] for number, name in SLICES.items()}
        self.numbers = list(SLICES)
        self.left_edge = ladder.END_WIDTH
        self.right_edge = self.column(self.numbers[-1]) + PITCH

        self.place()
        self.power()
        self.port_labels()

    def column(self, number):
        return self.left_edge + self.numbers.index(number) * PITCH

    def place(self):
        top, plan = self.top, self.plan
        first, last = self.slices[self.numbers[0]], self.slices[self.numbers[-1]]
        insert(top, ladder.draw_end(self.layout, first.segment, plan.rows, "left"), 0, 0)
        for number, drawn in self.slices.items():
            insert(top, drawn.cell, self.column(number), 0)
        insert(top, ladder.draw_end(self.layout, last.segment, plan.rows, "right"), self.right_edge, 0)

    def power(self):
        """A vss and a vdd strap on met3 in each end column; the outer slices' rails run out to both.

        Each slice joins its own supplies, so the straps only tie the core's ports to the
        rails at both ends.
        """
        top, plan = self.top, self.plan
        vss_left = self.left_edge - STRAP_SPACE - STRAP_WIDTH / 2
        vss_right = self.right_edge + STRAP_SPACE + STRAP_WIDTH / 2
        straps = {"vss": {"left": vss_left, "right": vss_right},
                  "vdd": {"left": vss_left - STRAP_WIDTH - STRAP_SPACE,
                          "right": vss_right + STRAP_WIDTH + STRAP_SPACE}}
        edges = {"left": self.left_edge, "right": self.right_edge}
        outer = {"left": self.slices[self.numbers[0]], "right": self.slices[self.numbers[-1]]}
        self.strap_labels = {}
        for net, places in straps.items():
            for side, x in places.items():
                rails = [(y, width) for rail_net, y, width in outer[side].rails if rail_net == net]
                # low enough to enclose the lowest cuts on met3 as well
                bottom = min(y - max(width / 2, 0.2) for y, width in rails)
                box(top, "met3", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, plan.logic_top)
                end = x - STRAP_WIDTH / 2 if side == "left" else x + STRAP_WIDTH / 2
                for y, width in rails:
                    box(top, "met2", end, y - width / 2, edges[side], y + width / 2)
                    for shift in [-0.2, 0.2]:
                        cut(top, "via2", x + shift, y)
            self.strap_labels[net] = (places["left"], plan.logic_top - 0.4)

    def port_labels(self):
        top, plan = self.top, self.plan
        first, last = self.numbers[0], self.numbers[-1]
        left = self.left_edge + PORT_INSET
        port(top, "met2", "vin", left, plan.vin_bus_y)
        port(top, "met1", f"tap{first - 1}", self.left_edge + PORT_INSET / 2, plan.rows.centre)
        port(top, "met1", f"tap{last}", self.right_edge - PORT_INSET / 2, plan.rows.centre)
        sampler_ports = self.slices[first].sampler_ports
        for name in ["track", "track_b"]:
            _, _, y = sampler_ports[name]
            port(top, "met2", name, left, plan.sampler_y + y)
        for clock, y in plan.clock_y.items():
            port(top, "met4", clock, left, y)
        for net, (x, y) in self.strap_labels.items():
            label(top, "met3", net, x, y)

        # onehot leaves at the top edge of each multiplexer
        for number, drawn in self.slices.items():
            _, x, y = risa_slice.ports(drawn.cell)["onehot"]
            port(top, "met3", f"onehot{number}", self.column(number) + x, y)

        # t and tb of the first slice leave at its left edge, and the last slice's
        # multiplexer takes sel and selb at the right edge
        for name, index in [("t", row.T_LEFT), ("tb", row.TB_LEFT)]:
            port(top, "met3", f"{name}{first}", left, plan.logic_y + row.track_y(index))
        for name in ["sel", "selb"]:
            _, _, y = risa_slice.ports(self.slices[last].cell)[name]
            port(top, "met3", f"{name}{last + 1}", self.right_edge - PORT_INSET, y)


def draw_midscale(layout):
    """Draw the core into a new top cell of layout and return the cell."""
    return Midscale(layout).top


def main():
    layout = devices.new_layout()
    cell = draw_midscale(layout)
    risa_slice.write(layout, cell, TARGET)
    size = cell.dbbox()
    print(f"{NAME}: {size.width():.2f} x {size.height():.2f} um in {TARGET}")


if __name__ == "__main__":
    main()
