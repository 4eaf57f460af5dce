"""Time after the sampling edge from which every 1-of-N line of the core rests on its ideal rail."""
import argparse
import os

import numpy as np

from .ramp import ideal_codes
from .signals import sampling_edges, sample
from .wrdata import MeasureError, main_guard, read, run_folder

# Lines 14 to 17 are the core's own. Line 13 is the fixture's own check: it comes from the
# fixture's stand-in multiplexer for slice 13, which the core's t14 and tb14 select.
LINES = {k: f"v(onehot{k})" for k in (13, 14, 15, 16, 17)}
REQUIRED = ["v(clk)", "v(vdd)", "v(vin_src)", "v(vrefl_src)", "v(vrefh_src)"] + list(LINES.values())

# the window closes before the next sampling edge
WINDOW = 990e-9
PENALTY_NS = 1000.0


def settle_time(time, value, rail_high, vdd, start, stop):
    """Time from start after which value stays within 10% of its rail up to stop, or None if it ends off it."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window]
    off = v < 0.9 * vdd if rail_high else v > 0.1 * vdd
    if t.size == 0 or off[-1]:
        return None
    if not off.any():
        return 0.0
    i = np.nonzero(off)[0][-1]
    level = 0.9 * vdd if rail_high else 0.1 * vdd
    crossing = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return float(crossing - start)


def analyse(data, warmup):
    time = data["time"]
    vrefl = float(np.median(data["v(vrefl_src)"]))
    vrefh = float(np.median(data["v(vrefh_src)"]))
    vdd, edges = sampling_edges(data)
    judged = [edge for edge in edges[warmup:] if edge + WINDOW <= time[-1]]
    if not judged:
        raise MeasureError(f"no conversion after {warmup} warm-up edges fits in the record")

    lines = {k: 0.0 for k in LINES}
    codes = ideal_codes(sample(time, data["v(vin_src)"], judged), vrefl, vrefh)
    for edge, code in zip(judged, codes):
        for k, name in LINES.items():
            delay = settle_time(time, data[name], k == code, vdd, edge, edge + WINDOW)
            lines[k] = max(lines[k], PENALTY_NS if delay is None else delay * 1e9)
    return {"valid_ns": max(lines.values()), "lines_ns": lines, "conversions": len(judged)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--file", default="decode.txt")
    args = parser.parse_args()

    result = analyse(read(os.path.join(run_folder(), args.file), REQUIRED), args.warmup)
    print(f"conversions = {result['conversions']}")
    print(f"valid_ns = {result['valid_ns']:.3f}")
    for k, value in result["lines_ns"].items():
        print(f"line{k}_ns = {value:.3f}")


if __name__ == "__main__":
    main_guard(main)
