"""Gate-to-gate error when evaluation starts, after steps and in steady state, decision time and clock gap.

The held error of a slice is its gate-to-gate difference, against the settled tracking value,
at the instant its own comparator clock crosses half the supply (clk_p falling for the PMOS
slices, clk_n rising for the NMOS ones). What the gates do after that is the comparator's own
integration and regeneration. The difference where the outputs have split by half the supply
is printed too, as regen_kick_mv, and is not judged.
"""
import argparse
import os

import numpy as np

from .signals import crossings, sampling_edges, first_time_above, first_time_below, sample
from .wrdata import MeasureError, main_guard, read, run_folder

# slice number, probe prefix, input pair
SLICES = [
    (1, "v(xadc.xarray.xs1.", "p"),
    (15, "v(xadc.xarray.xs15.", "p"),
    (16, "v(xadc.xarray.xs16.", "n"),
    (31, "v(xadc.xarray.xs31.", "n"),
]
NODES = ["vin_s)", "tap_s)", "outp)", "outm)"]
CLOCKS = ["v(xadc.track)", "v(xadc.track_b)", "v(xadc.clk_n)", "v(xadc.clk_p)"]
REQUIRED = ["v(clk)", "v(vdd)"] + CLOCKS + [prefix + node for _, prefix, _ in SLICES for node in NODES]

SETTLED_BEFORE = 5e-9
PENALTY_NS = 1000.0
PENALTY_MV = 1000.0


def decides_plus(pair, outp, outm):
    """True where the comparator said plus > minus: the NMOS pair pulls outp low, the PMOS pair pulls it high."""
    return outp < outm if pair == "n" else outp > outm


def evaluation_ends(data, vdd, edges):
    """The falling 50% crossing of v(clk) after each sampling edge."""
    falling = crossings(data["time"], data["v(clk)"], vdd / 2, -1)
    index = np.searchsorted(falling, edges)
    if np.any(index >= falling.size):
        late = edges[index >= falling.size][0]
        raise MeasureError(f"the run ends before clk falls after the edge at {late:.4g} s")
    return falling[index]


def clock_instants(data, vdd, edge, stop):
    """Switches open (the later of track_b at 90% and track at 10%) and the two comparator clocks at half the supply."""
    time = data["time"]
    track_b = first_time_above(time, data["v(xadc.track_b)"], 0.9 * vdd, edge, stop)
    track = first_time_below(time, data["v(xadc.track)"], 0.1 * vdd, edge, stop)
    clk_n = first_time_above(time, data["v(xadc.clk_n)"], vdd / 2, edge, stop)
    clk_p = first_time_below(time, data["v(xadc.clk_p)"], vdd / 2, edge, stop)
    opened = None if track_b is None or track is None else max(track_b, track)
    return opened, {"n": clk_n, "p": clk_p}


def analyse(data, levels, warmup, per_level):
    time = data["time"]
    vdd, edges = sampling_edges(data)
    needed = warmup + per_level * len(levels)
    if edges.size < needed:
        raise MeasureError(f"{edges.size} sampling edges, {needed} needed")

    # Every search after an edge stops where clk falls and the comparators reset. A fixed window
    # would reach into the next conversion at a faster clock and take its decision for this one.
    ends = dict(zip(edges[warmup:needed], evaluation_ends(data, vdd, edges[warmup:needed])))

    gap_ns, skew_ns, starts = [], [], {}
    for edge in edges[warmup:needed]:
        opened, clocks = clock_instants(data, vdd, edge, ends[edge])
        starts[edge] = clocks
        if opened is None or None in clocks.values():
            gap_ns.append(-PENALTY_NS)
            skew_ns.append(PENALTY_NS)
            continue
        gap_ns.append((min(clocks.values()) - opened) * 1e9)
        skew_ns.append(abs(clocks["n"] - clocks["p"]) * 1e9)

    decision_ns, steady_mv, step_mv, regen_mv = [], [], [], []
    for number, prefix, pair in SLICES:
        gates = data[prefix + "vin_s)"] - data[prefix + "tap_s)"]
        outp, outm = data[prefix + "outp)"], data[prefix + "outm)"]
        split = np.abs(outp - outm)
        for level_index, level in enumerate(levels):
            overdrive = level - number
            if abs(abs(overdrive) - 0.5) > 1e-9:
                continue
            first = warmup + per_level * level_index
            last = first + per_level - 1
            settled = float(sample(time, gates, [edges[last] - SETTLED_BEFORE])[0])
            for index in range(first, last + 1):
                edge = edges[index]
                start = starts[edge][pair]
                held = PENALTY_MV if start is None else abs(float(np.interp(start, time, gates)) - settled) * 1e3
                (step_mv if index == first else steady_mv).append(held)

                instant = first_time_above(time, split, vdd / 2, edge, ends[edge])
                if instant is None:
                    delay, late = PENALTY_NS, PENALTY_MV
                else:
                    said_plus = decides_plus(pair, float(np.interp(instant, time, outp)),
                                             float(np.interp(instant, time, outm)))
                    delay = (instant - edge) * 1e9 if said_plus == (overdrive > 0) else PENALTY_NS
                    late = abs(float(np.interp(instant, time, gates)) - settled) * 1e3
                decision_ns.append(delay)
                regen_mv.append(late)

    if not decision_ns:
        raise MeasureError("no level puts a probed slice half an LSB from its tap")
    return {
        "decision_ns": max(decision_ns),
        "kick_mv": max(steady_mv) if steady_mv else PENALTY_MV,
        "step_mv": max(step_mv),
        "regen_kick_mv": max(regen_mv),
        "gap_ns": min(gap_ns),
        "skew_ns": max(skew_ns),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", required=True, help="input levels in LSB above vrefl, comma separated")
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--per-level", type=int, required=True)
    parser.add_argument("--file", default="kick.txt")
    args = parser.parse_args()

    levels = [float(text) for text in args.levels.split(",")]
    data = read(os.path.join(run_folder(), args.file), REQUIRED)
    result = analyse(data, levels, args.warmup, args.per_level)
    print(f"decision_ns = {result['decision_ns']:.3f}")
    print(f"kick_mv = {result['kick_mv']:.4f}")
    print(f"step_mv = {result['step_mv']:.4f}")
    print(f"regen_kick_mv = {result['regen_kick_mv']:.4f}")
    print(f"gap_ns = {result['gap_ns']:.4f}")
    print(f"skew_ns = {result['skew_ns']:.4f}")


if __name__ == "__main__":
    main_guard(main)
