"""Code that one bubble gives through the multiplexer decoder and fat-tree OR, and how rare a bubble is.

    python3 doc/sparkle.py [OFFSET_RUN ...]

With offset bench run folders, the neighbour pairs of slices 14 to 17 are taken from their samples.
"""
import argparse
import math
import os
import sys

import numpy as np
from scipy.special import log_ndtr

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from plot_offset import SLICES, collect, corner_order  # noqa: E402

SLICE_COUNT = 31
LSB_MV = 25.0
HOLD_FARAD = 200e-15
BOLTZMANN = 1.380649e-23

# Slice 1 and 31 offsets (mean, sigma) of `make offset-ends` on the drawn slices (cells of commit
# 3665026, 30 samples), typed in from the offset document's table of every slice drawn. Slices 2
# and 30 were never searched.
END_SLICES_MV = {
    "typical": {1: (0.17, 2.73), 31: (-0.37, 1.85)},
    "slow_cold": {1: (0.01, 2.24), 31: (-0.34, 1.84)},
    "fast_hot": {1: (0.36, 3.49), 31: (-0.42, 1.83)},
}
TEMPERATURE_C = {"typical": 27, "slow_cold": 0, "fast_hot": 70}


def decode(thermometer):
    """onehot and code of a thermometer code t[1..31] (index 0 unused), as the circuit forms them."""
    t = [0] + [int(bit) for bit in thermometer[1:]] + [0]
    onehot = [0] * (SLICE_COUNT + 1)
    for k in range(1, SLICE_COUNT + 1):
        # multiplexer of slice k: select t k+1 passes tb k, else t k; slice 31's select is tied low
        select = t[k + 1] if k < SLICE_COUNT else 0
        onehot[k] = (1 - t[k]) if select else t[k]
    code = 0
    for k in range(1, SLICE_COUNT + 1):
        if onehot[k]:
            code |= k
    return [k for k in range(1, SLICE_COUNT + 1) if onehot[k]], code


def bubble(position):
    """Thermometer code with slice position low and slices below it and the one above it high."""
    thermometer = [0] * (SLICE_COUNT + 1)
    for k in range(1, position):
        thermometer[k] = 1
    thermometer[position + 1] = 1
    return thermometer


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def inversion_probability(mean_lower, sigma_lower, mean_upper, sigma_upper, noise_mv=0.0):
    """Probability that the trip point of slice k lies above that of slice k+1 (offsets in mV)."""
    spread = math.sqrt(sigma_lower ** 2 + sigma_upper ** 2 + 2 * noise_mv ** 2)
    return q_function((LSB_MV - (mean_lower - mean_upper)) / spread)


def ktc_noise_mv(temperature_c):
    """Input-referred noise of the two sampled gates, kT/C on each 200 fF hold capacitor."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / HOLD_FARAD) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="*", help="offset bench run folders (spec/offset/CORNER_sample_N)")
    parser.add_argument("--comparator-noise-mv", type=float, default=0.0,
                        help="comparator input-referred noise, added to kT/C")
    args = parser.parse_args()

    print("Single bubble: slice b low, every slice below b and slice b+1 high")
    print("| b | hot lines | code | code without the bubble | error (codes) |")
    print("|---|---|---|---|---|")
    for position in range(1, SLICE_COUNT):
        lines, code = decode(bubble(position))
        print(f"| {position} | {', '.join(map(str, lines))} | {code} | {position} | {code - position:+d} |")

    print()
    print("Noise of the sampled gates (kT/C on both 200 fF hold capacitors)")
    for corner, temperature in TEMPERATURE_C.items():
        print(f"{corner}: {ktc_noise_mv(temperature):.3f} mV rms at {temperature} C")
    print(f"comparator's own noise taken as {args.comparator_noise_mv:.3f} mV rms")

    print()
    print("Trip-point inversion of neighbours, per pair and chip")
    print("| corner | pair | mean offsets (mV) | sigmas (mV) | offsets alone | with noise | closest trips in the samples (mV) |")
    print("|---|---|---|---|---|---|---|")
    offsets = collect(args.runs) if args.runs else {}
    closest = []
    for corner in sorted(set(offsets) | set(END_SLICES_MV), key=corner_order):
        noise = math.hypot(ktc_noise_mv(TEMPERATURE_C.get(corner, 27)), args.comparator_noise_mv)
        pairs = []
        if corner in offsets:
            series = {index: np.array(offsets[corner][name]) for index, name, _ in SLICES}
            for lower in (14, 15, 16):
                upper = lower + 1
                gaps = LSB_MV + series[upper] - series[lower]
                pairs.append((f"{lower}, {upper}", series[lower].mean(), series[lower].std(ddof=1),
                              series[upper].mean(), series[upper].std(ddof=1), f"{gaps.min():.1f}"))
                closest.append((corner, f"{lower}, {upper}", gaps.min(), noise))
        if corner in END_SLICES_MV:
            mean, sigma = END_SLICES_MV[corner][1]
            pairs.append(("1, 2 (slice 2 taken as slice 1)", mean, sigma, mean, sigma, "not searched"))
            mean, sigma = END_SLICES_MV[corner][31]
            pairs.append(("30, 31 (slice 30 taken as slice 31)", mean, sigma, mean, sigma, "not searched"))
        for name, mean_lower, sigma_lower, mean_upper, sigma_upper, nearest in pairs:
            static = inversion_probability(mean_lower, sigma_lower, mean_upper, sigma_upper)
            noisy = inversion_probability(mean_lower, sigma_lower, mean_upper, sigma_upper, noise)
            print(f"| {corner} | {name} | {mean_lower:.2f}, {mean_upper:.2f} | {sigma_lower:.2f}, {sigma_upper:.2f} "
                  f"| {static:.2g} | {noisy:.2g} | {nearest} |")

    if closest:
        print()
        print("Bubble from noise alone at the closest trips of the samples, input midway, per conversion")
        for corner, name, gap, noise in closest:
            # both comparators must err by half the gap, in opposite directions
            exponent = 2 * log_ndtr(-gap / (2 * noise)) / math.log(10)
            print(f"{corner}, slices {name}: gap {gap:.1f} mV, noise {noise:.3f} mV, about 1e{exponent:.0f}")


if __name__ == "__main__":
    main()
