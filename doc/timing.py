"""Clock-to-switch, clock-to-comparator and clock-to-output times from bench records.

    python3 doc/timing.py --kick build/signoff/risa/spec/kick/typical/kick.txt \\
        --outputs build/signoff/risa/spec/ramp/typical/ramp.txt
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.signals import crossings, sampling_edges  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

OUTPUTS = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(valid)"]


def first_after(time, value, level, direction, edges):
    found = crossings(time, value, level, direction)
    return np.array([found[found > edge][0] - edge for edge in edges if np.any(found > edge)]) * 1e9


def clock_times(data, warmup):
    """ns from the rising clk edge to both switches open and to each comparator clock at half the supply."""
    time = data["time"]
    vdd, edges = sampling_edges(data)
    edges = edges[warmup:-1]
    opened = np.maximum(first_after(time, data["v(xadc.track_b)"], 0.9 * vdd, +1, edges),
                        first_after(time, data["v(xadc.track)"], 0.1 * vdd, -1, edges))
    return {
        "switches_open": opened,
        "clk_n": first_after(time, data["v(xadc.clk_n)"], 0.5 * vdd, +1, edges),
        "clk_p": first_after(time, data["v(xadc.clk_p)"], 0.5 * vdd, -1, edges),
    }


def output_delays(data):
    """ns from each falling clk edge to every d and valid transition that follows it.

    A transition belongs to the falling edge before it if it comes before the middle of the low
    phase that follows that edge. Any other transition is not a load, and is returned apart as
    its distance in ns from the nearest rising edge of clk.
    """
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    falls = crossings(time, data["v(clk)"], vdd / 2, -1)
    rises = crossings(time, data["v(clk)"], vdd / 2, +1)
    delays, away = [], []
    for name in OUTPUTS:
        for direction in (+1, -1):
            for moment in crossings(time, data[name], vdd / 2, direction):
                before = falls[falls < moment]
                if not before.size:
                    continue
                next_rise = rises[rises > before[-1]]
                if next_rise.size and moment > (before[-1] + next_rise[0]) / 2:
                    away.append(np.min(np.abs(rises - moment)) * 1e9)
                else:
                    delays.append((moment - before[-1]) * 1e9)
    return np.array(delays), np.array(away)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--kick", help="kick.txt of a kick bench run")
    parser.add_argument("--outputs", help="ramp.txt or overrange.txt of a converter run")
    parser.add_argument("--warmup", type=int, default=2)
    args = parser.parse_args()
    if not args.kick and not args.outputs:
        parser.error("give --kick, --outputs or both")

    try:
        if args.kick:
            required = ["v(clk)", "v(vdd)", "v(xadc.track)", "v(xadc.track_b)", "v(xadc.clk_n)", "v(xadc.clk_p)"]
            for name, values in clock_times(read(args.kick, required), args.warmup).items():
                print(f"{name}_ns = {values.min():.2f} to {values.max():.2f} ({values.size} edges)")
        if args.outputs:
            delays, away = output_delays(read(args.outputs, ["v(clk)", "v(vdd)"] + OUTPUTS))
            if delays.size == 0:
                raise MeasureError(f"{args.outputs}: no output moved after a falling edge")
            print(f"clk_fall_to_output_ns = {delays.min():.2f} to {delays.max():.2f} ({delays.size} transitions)")
            if away.size:
                print(f"transitions_away_from_falling_edges = {away.size}, "
                      f"{away.min():.2f} to {away.max():.2f} ns from a rising edge")
    except MeasureError as error:
        sys.exit(f"timing: {error}")


if __name__ == "__main__":
    main()
