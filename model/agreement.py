"""Agreement benches: the model's transitions against the drawn core in the loaded fixture, or against the shared-input search."""
import argparse
import os
import re

import numpy as np

from measure import offset
from measure.wrdata import MeasureError, main_guard, read

from . import bench, blocks

SEARCH = os.path.join(blocks.ROOT, "benches", "fixture_search.sp")


def search_deck(run):
    """The sequential search on the fixture's shared vin, with the corner's models and cells in place of signoff's."""
    with open(SEARCH) as handle:
        lines = handle.read().split("\n")
    body = [line for line in lines[1:] if not re.match(r"(?i)^\.include\s+midscale_fixture\.spice\s*$", line)]
    if len(body) != len(lines) - 2:
        raise MeasureError(f"{SEARCH}: expected one include of the fixture after its title")
    head = [
        "* risa trip points of slices 14 to 17 in the loaded fixture (offset bench search)",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {blocks.FIXTURE}",
    ]
    return "\n".join(head + body) + "\n"


def fixture_trips(run):
    """Trip points of slices 14 to 17 in volts, from the search's waveforms."""
    run.simulate("fixture", search_deck(run))
    data = read(run.path("offset.txt"), offset.REQUIRED)
    found = offset.analyse(data, warmup=2)
    time = data["time"]
    _, edges = offset.sampling_edges(data)
    trips = {}
    for k, figure in zip((14, 15, 16, 17), ("slice14_mv", "pmos_mv", "nmos_mv", "slice17_mv")):
        if found[figure] == offset.PENALTY_MV:
            raise MeasureError(f"the fixture search did not bracket the trip point of slice {k}")
        tap_name = offset.CORE[figure][1]
        tap = float(np.median(offset.sample(time, data[tap_name], edges[2:-1] - offset.TAP_BEFORE)))
        trips[k] = tap + found[figure] * 1e-3
    return trips


# slices whose trip points the shared-input search compares with the model, with mismatch on
SHARED_SLICES = (1, 14, 15, 16, 17, 31)
SHARED_HALF_WIDTH_V = 5e-3


def midscale(run):
    # The model side comes from the bench's own block runs, as in the model bench, and the
    # transistor side is the sequential search on the extracted core in the loaded fixture,
    # where the four slices share one vin net. Nothing passes from one side to the other.
    model, _, _, figures = bench.build(run)
    levels = model.ramp(run.vrefl - run.lsb, run.vrefh + run.lsb, run.lsb)
    transistors = fixture_trips(run)

    differences = {k: levels[k - 1] - transistors[k] for k in transistors}
    worst = max(abs(value) for value in differences.values()) / run.lsb
    print(f"Model transitions against the drawn core's trip points in the loaded fixture, in LSB of {run.lsb * 1e3:g} mV")
    print(f"midscale_lsb = {worst:.4f}")
    for k, value in differences.items():
        print(f"difference_slice{k}_mv = {value * 1e3:.4f}")
        print(f"fixture_trip_slice{k}_v = {transistors[k]:.6f}")
        print(f"model_transition_slice{k}_v = {levels[k - 1]:.6f}")
    bench.report(figures, run, model)


def shared(run):
    # With mismatch on, both sides must draw the same devices' mismatch. The transistor side is
    # the model bench's own 31-slice circuit with every slice on one vin behind 1 kohm, as in the
    # converter, so the seed gives every device the same draw on both sides; the model side has
    # each slice on its own source and so misses what the shared input adds.
    model, found, _, figures = bench.build(run)
    levels = model.ramp(run.vrefl - run.lsb, run.vrefh + run.lsb, run.lsb)
    # Each slice's search starts at the offset that its own input gave, 5 mV (twice the row's
    # limit) either side, and four steps end at 0.625 mV, a quarter of the limit. A trip point
    # outside that bracket is more than twice the limit from its own-input one, and the search
    # then fails the run rather than give a figure.
    expected = {k: found["trip"][k] - found["tap"][k] for k in SHARED_SLICES}
    transistors = blocks.shared_block(run, SHARED_SLICES, expected, SHARED_HALF_WIDTH_V, steps=4)

    differences = {k: levels[k - 1] - trip for k, (trip, _) in transistors.items()}
    worst = max(abs(value) for value in differences.values()) / run.lsb
    print(f"Model transitions against trip points searched on the shared input, in LSB of {run.lsb * 1e3:g} mV")
    print(f"worst_lsb = {worst:.4f}")
    for k, value in differences.items():
        trip, tap = transistors[k]
        print(f"difference_slice{k}_mv = {value * 1e3:.4f}")
        print(f"shared_offset_slice{k}_mv = {(trip - tap) * 1e3:.4f}")
        print(f"own_input_offset_slice{k}_mv = {(found['trip'][k] - found['tap'][k]) * 1e3:.4f}")
        print(f"model_offset_slice{k}_mv = {(levels[k - 1] - tap) * 1e3:.4f}")
    bench.report(figures, run, model)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shared-input", action="store_true",
                        help="compare slices 1, 14 to 17 and 31 searched on the converter's shared vin instead")
    arguments = parser.parse_args()
    run = blocks.Run()
    if arguments.shared_input:
        shared(run)
    else:
        midscale(run)


if __name__ == "__main__":
    main_guard(main)
