"""Shortest phase of the internal clocks while pd moves, and their edges while pd holds them.

Each internal clock (track, track_b, clk_n, clk_p) is cut into phases at its half-supply
crossings. A runt is a phase shorter than the clk pin's own. An internal edge more than one
clock period after pd rose, and before it fell, is a toggle in power-down.
"""
import argparse
import os

import numpy as np

from .signals import crossings
from .wrdata import MeasureError, main_guard, read, run_folder

CLOCKS = ["v(track)", "v(track_b)", "v(clk_n)", "v(clk_p)"]
REQUIRED = ["v(clk)", "v(pd)", "v(vdd)"] + CLOCKS


def edges(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, +1), crossings(time, value, level, -1)]))


def analyse(data):
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    period = np.diff(crossings(time, data["v(clk)"], vdd / 2, +1))
    if period.size == 0:
        raise MeasureError("clk has fewer than two rising edges")
    period = float(np.median(period))

    rises = crossings(time, data["v(pd)"], vdd / 2, +1)
    falls = crossings(time, data["v(pd)"], vdd / 2, -1)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("pd never rises and falls in the record")
    held = [(rise + period, next((fall for fall in falls if fall > rise), time[-1])) for rise in rises]

    shortest, toggles = np.inf, 0
    for name in CLOCKS:
        found = edges(time, data[name], vdd / 2)
        if found.size < 3:
            raise MeasureError(f"{name} has {found.size} edges, no whole phase")
        shortest = min(shortest, float(np.min(np.diff(found))))
        toggles += sum(int(np.sum((found > start) & (found < stop))) for start, stop in held)
    return {"shortest_phase_ns": shortest * 1e9, "toggles": toggles}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="clock_gate.txt")
    args = parser.parse_args()
    result = analyse(read(os.path.join(run_folder(), args.file), REQUIRED))
    print(f"toggles = {result['toggles']}")
    print(f"shortest_phase_ns = {result['shortest_phase_ns']:.3f}")


if __name__ == "__main__":
    main_guard(main)
