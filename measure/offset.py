"""Input-referred offsets of the PMOS slice 15 and the NMOS slice 16 from a slow ramp."""
import argparse
import os

import numpy as np

from .ramp import logic_levels
from .signals import sampling_edges, sample
from .wrdata import MeasureError, main_guard, read, run_folder

SLICES = {"pmos_mv": ("v(xfixture.xdut.t15)", "v(xfixture.xdut.tap15)"),
          "nmos_mv": ("v(xfixture.xdut.t16)", "v(xfixture.xdut.tap16)")}
REQUIRED = ["v(clk)", "v(vdd)", "v(vin_src)"] + [name for pair in SLICES.values() for name in pair]

READ_BEFORE = 20e-9
PENALTY_MV = 1000.0


def trip_point(vin, bits):
    """Input midway between the last 0 and the first 1 of a ramp, or None unless bits are 0...01...1."""
    if np.any(bits < 0):
        return None
    ones = np.nonzero(bits == 1)[0]
    if ones.size == 0 or ones[0] == 0 or not np.all(bits[ones[0]:] == 1):
        return None
    first = ones[0]
    return 0.5 * (vin[first - 1] + vin[first])


def analyse(data, warmup):
    time = data["time"]
    vdd, edges = sampling_edges(data)
    if edges.size < warmup + 3:
        raise MeasureError(f"only {edges.size} sampling edges")
    judged = edges[warmup:-1]
    reads = edges[warmup + 1:] - READ_BEFORE
    vin = sample(time, data["v(vin_src)"], judged)
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the input does not rise from one conversion to the next")

    result = {}
    for figure, (bit_name, tap_name) in SLICES.items():
        bits = logic_levels(sample(time, data[bit_name], reads), vdd)
        trip = trip_point(vin, bits)
        tap = float(np.median(sample(time, data[tap_name], judged - 5e-9)))
        result[figure] = PENALTY_MV if trip is None else (trip - tap) * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--file", default="offset.txt")
    args = parser.parse_args()

    result = analyse(read(os.path.join(run_folder(), args.file), REQUIRED), args.warmup)
    for figure, value in result.items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    main_guard(main)
