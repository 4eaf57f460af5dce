"""Input-referred offsets of the mid-scale slices 14 to 17 from the conversions of a trip-point search.

Every conversion after the warm-up brackets each slice's trip point: a 0 says the trip lies
above the sampled input, a 1 says it lies at or below. The trip is taken midway between the
highest input read as 0 and the lowest read as 1, and the offset is the trip against the
slice's own tap. A slice with no input on one side, or whose 0s and 1s overlap, prints the
penalty value.
"""
import argparse
import os

import numpy as np

from .ramp import logic_levels
from .signals import sampling_edges, sample
from .wrdata import MeasureError, main_guard, read, run_folder

# figure: (thermometer bit, tap that the slice reads), for the core and for the end slices
CORE = {
    "slice14_mv": ("v(xfixture.t14)", "v(xfixture.xdut.tap14)"),
    "pmos_mv": ("v(xfixture.xdut.t15)", "v(xfixture.xdut.tap15)"),
    "nmos_mv": ("v(xfixture.xdut.t16)", "v(xfixture.xdut.tap16)"),
    "slice17_mv": ("v(xfixture.xdut.t17)", "v(xfixture.tap17)"),
}
ENDS = {
    "slice1_mv": ("v(xfixture.t1)", "v(xfixture.tap1)"),
    "slice31_mv": ("v(xfixture.t31)", "v(xfixture.tap31)"),
}
SLICES = {"core": CORE, "ends": ENDS}


def required(slices):
    return ["v(clk)", "v(vdd)", "v(vin_src)"] + [name for pair in slices.values() for name in pair]


REQUIRED = required(CORE)

READ_BEFORE = 20e-9
TAP_BEFORE = 5e-9
PENALTY_MV = 1000.0


def trip_point(vin, bits):
    """Input midway between the highest 0 and the lowest 1, or None without both or if they overlap."""
    if np.any(bits < 0):
        return None
    zeros, ones = vin[bits == 0], vin[bits == 1]
    if zeros.size == 0 or ones.size == 0:
        return None
    below, above = float(zeros.max()), float(ones.min())
    if below >= above:
        return None
    return 0.5 * (below + above)


def analyse(data, warmup, slices=CORE):
    time = data["time"]
    vdd, edges = sampling_edges(data)
    if edges.size < warmup + 3:
        raise MeasureError(f"only {edges.size} sampling edges")
    judged = edges[warmup:-1]
    reads = edges[warmup + 1:] - READ_BEFORE
    vin = sample(time, data["v(vin_src)"], judged)

    result = {}
    for figure, (bit_name, tap_name) in slices.items():
        bits = logic_levels(sample(time, data[bit_name], reads), vdd)
        trip = trip_point(vin, bits)
        tap = float(np.median(sample(time, data[tap_name], judged - TAP_BEFORE)))
        result[figure] = PENALTY_MV if trip is None else (trip - tap) * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--file", default="offset.txt")
    parser.add_argument("--slices", choices=sorted(SLICES), default="core")
    args = parser.parse_args()

    slices = SLICES[args.slices]
    data = read(os.path.join(run_folder(), args.file), required(slices))
    result = analyse(data, args.warmup, slices)
    for figure, value in result.items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    main_guard(main)
