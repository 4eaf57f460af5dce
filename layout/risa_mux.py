"""risa_mux: two transmission gates in the logic row, t and tb from the latch, sel and selb from the right."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices  # noqa: E402
import risa_logic_row as row  # noqa: E402
from risa_logic_row import ONEHOT, RESET, T_LEFT, T_RIGHT, TB_LEFT, TB_RIGHT, lane, pick, track, track_y  # noqa: E402

NAME = "risa_mux"
WIDTH = 6.5
FIRST_COLUMN = 1.0
# one transmission gate a column, left to right, nfet first
COLUMNS = [("xselnfet", "xselpfet"), ("xthrunfet", "xthrupfet")]
INSTANCES = [instance for pair in COLUMNS for instance in pair]

# The gate tracks take the places of the latch's left-hand t and tb tracks, so that the
# multiplexer's right edge meets the latch of the slice above.
SEL = T_LEFT
SELB = TB_LEFT
GATE_TRACKS = {"sel": SEL, "selb": SELB}
DATA_TRACKS = {"t": T_RIGHT, "tb": TB_RIGHT}
BODIES = {"nfet": "vss", "pfet": "vdd"}
# An nfet gate on the upper select track leaves on a met1 stub below both select tracks
# and climbs a met2 lane, because its pfet's gate line comes down to the lower one.
LOW_STUB = RESET


def connections(cell=NAME):
    """Data net and gate net of every instance, from the flattened schematic."""
    nodes = devices.netlist_nodes(cell)
    sizes = devices.netlist_sizes(cell)
    found = {}
    for name in INSTANCES:
        if name not in nodes:
            raise KeyError(f"no instance {name} in the flattened schematic")
        drain, gate, source, body = nodes[name]
        kind = "nfet" if "nfet" in sizes[name][0] else "pfet"
        data = {drain, source} - {"onehot"}
        if "onehot" not in (drain, source) or len(data) != 1 or not data <= set(DATA_TRACKS):
            raise ValueError(f"{name} joins {drain} and {source}; the drawing needs onehot and t or tb")
        if gate not in GATE_TRACKS or body != BODIES[kind]:
            raise ValueError(f"{name} has gate {gate} and body {body}; the drawing needs sel or selb on {BODIES[kind]}")
        found[name] = (data.pop(), gate)
    for nfet, pfet in COLUMNS:
        if found[nfet][0] != found[pfet][0]:
            raise ValueError(f"{nfet} and {pfet} pass different data nets, so they are no transmission gate")
        if found[nfet][1] == found[pfet][1]:
            raise ValueError(f"{nfet} and {pfet} share gate net {found[nfet][1]}; a column needs sel and selb")
    return found


def gate_routes(nets, gaps):
    """Where each gate leaves: (device, gap x, stub height, net, track height), column by column.

    Each column's gates leave on its two sides, so the middle gap takes one gate of each
    column. The right column's gates swap sides where the middle gap would join two nets.
    """
    def routes(column, nfet_gap, pfet_gap):
        (_, n_net), (_, p_net) = (nets[name] for name in COLUMNS[column])
        n_track, p_track = track_y(GATE_TRACKS[n_net]), track_y(GATE_TRACKS[p_net])
        n_stub = track_y(LOW_STUB) if n_track > p_track else n_track
        return [("n", nfet_gap, n_stub, n_net, n_track), ("p", pfet_gap, p_track, p_net, p_track)]

    def clash(plan):
        for index, (_, x, low, net, high) in enumerate(plan):
            for _, other_x, other_low, other_net, other_high in plan[index + 1:]:
                overlap = min(high, other_high) >= max(low, other_low)
                if abs(x - other_x) < 1e-6 and net != other_net and overlap:
                    return True
        return False

    left = routes(0, gaps[0], gaps[1])
    for nfet_gap, pfet_gap in [(gaps[1], gaps[2]), (gaps[2], gaps[1])]:
        plan = left + routes(1, nfet_gap, pfet_gap)
        if not clash(plan):
            return plan
    raise ValueError("no route joins the select gates without a short in the middle gap")


def draw_mux(layout, name=NAME):
    """Draw the multiplexer into a new cell of layout and return the cell."""
    cell = layout.create_cell(name)
    sizes = row.read_sizes(NAME)
    nets = connections()
    block = row.Row(cell, WIDTH)

    # columns by drain
    pitch = row.column_pitch(layout, pick(sizes, COLUMNS[0][0]))
    columns = [block.column(FIRST_COLUMN + index * pitch, pick(sizes, nfet), pick(sizes, pfet))
               for index, (nfet, pfet) in enumerate(COLUMNS)]
    for column in columns:
        column.close_far_pads()

    # sources and drains
    onehot_x = [column.to_track("n", "left", ONEHOT, through=True) for column in columns]
    data_x = {}
    for column, (nfet, _) in zip(columns, COLUMNS):
        net = nets[nfet][0]
        data_x.setdefault(net, []).append(column.to_track("n", "right", DATA_TRACKS[net], through=True))
    for net, xs in data_x.items():
        block.edge_track(DATA_TRACKS[net], max(xs), "left", net)
    onehot_y = track(cell, ONEHOT, *onehot_x)

    # onehot leaves upwards on met3, over the pfets
    middle = (columns[0].right + columns[1].left) / 2
    devices.path(cell, "met3", [(middle, onehot_y), (middle, row.HEIGHT - row.TRACK_WIDTH / 2)], row.TRACK_WIDTH)
    devices.label(cell, "met3", "onehot", middle, row.HEIGHT - 0.2)

    # gates to the select tracks of their nets
    gaps = [columns[0].left - row.STACK_OFFSET, middle, columns[1].right + row.STACK_OFFSET]
    plan = gate_routes(nets, gaps)
    stacks = set()
    select_x = {net: [] for net in GATE_TRACKS}
    for index, (which, x, stub_y, net, track_height) in enumerate(plan):
        column = columns[index // 2]
        column.gate_line(which, stub_y)
        column.stub(stub_y, "left", to_track=False, x_end=x)
        if stub_y != track_height:
            lane(cell, x, stub_y, track_height)
        if (x, track_height) not in stacks:
            row.via2(cell, x, track_height)
            stacks.add((x, track_height))
        select_x[net].append(x)
    for net, index in GATE_TRACKS.items():
        block.edge_track(index, min(select_x[net]), "right", net)
    return cell


def main():
    row.build(NAME, INSTANCES)
    layout = devices.new_layout()
    cell = draw_mux(layout)
    row.write(layout, cell, NAME)


if __name__ == "__main__":
    main()
