"""Histograms of the offsets of slices 14 to 17, per corner, from offset bench runs.

    python3 doc/plot_offset.py build/signoff/risa doc/offset_histogram.png
"""
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# figure printed by measure.offset for each slice of the drawn core
SLICES = [(14, "slice14_mv", "PMOS"), (15, "pmos_mv", "PMOS"), (16, "nmos_mv", "NMOS"), (17, "slice17_mv", "NMOS")]
CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PENALTY_MV = 1000.0
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


# the offset bench is a command bench, whose figures are in command.log
LOG = "command.log"


def offset_folder(path):
    for candidate in (os.path.join(path, "spec", "offset"), os.path.join(path, "offset"), path):
        if glob.glob(os.path.join(candidate, "*_sample_*", LOG)):
            return candidate
    sys.exit(f"{path}: no offset runs (spec/offset/CORNER_sample_N/{LOG})")


def collect(paths):
    """offsets[corner][figure] = list of mV, over every sample of every run folder."""
    offsets = {}
    for path in paths:
        for log in sorted(glob.glob(os.path.join(offset_folder(path), "*_sample_*", LOG))):
            corner = os.path.basename(os.path.dirname(log)).rsplit("_sample_", 1)[0]
            figures = read_figures(log)
            missing = [figure for _, figure, _ in SLICES if figure not in figures]
            if missing:
                sys.exit(f"{log}: no {', '.join(missing)}")
            for _, figure, _ in SLICES:
                offsets.setdefault(corner, {}).setdefault(figure, []).append(figures[figure])
    if not offsets:
        sys.exit("no offset runs found")
    return offsets


def corner_order(corner):
    return (CORNERS.index(corner), corner) if corner in CORNERS else (len(CORNERS), corner)


def plot(offsets, target):
    corners = sorted(offsets, key=corner_order)
    values = [value for corner in corners for series in offsets[corner].values() for value in series
              if value != PENALTY_MV]
    limit = max(5.0, np.ceil(max(abs(value) for value in values)))
    bins = np.arange(-limit, limit + 0.5, 0.5)

    figure, axes = plt.subplots(2, 2, figsize=(6, 4), dpi=100, sharex=True, sharey=True)
    for axis, (index, name, pair) in zip(axes.flat, SLICES):
        for corner in corners:
            series = np.array(offsets[corner][name])
            found = series[series != PENALTY_MV]
            label = f"{corner}, sigma {np.std(found, ddof=1):.2f} mV" if found.size > 1 else corner
            if found.size < series.size:
                label += f", {series.size - found.size} not found"
            axis.hist(found, bins=bins, histtype="step", linewidth=1.2,
                      color=COLOURS.get(corner), label=label)
        axis.set_title(f"slice {index} ({pair} input)", fontsize=9)
        axis.legend(fontsize=6, loc="upper left", frameon=False)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    for axis in axes[1]:
        axis.set_xlabel("offset (mV)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="sign-off run folders that hold spec/offset")
    parser.add_argument("target", help="PNG to write")
    args = parser.parse_args()

    offsets = collect(args.runs)
    for corner in sorted(offsets, key=corner_order):
        for index, name, _ in SLICES:
            series = np.array(offsets[corner][name])
            found = series[series != PENALTY_MV]
            print(f"{corner} slice {index}: {series.size} samples, mean {found.mean():.2f} mV, "
                  f"sigma {np.std(found, ddof=1):.2f} mV, {series.size - found.size} not found")
    plot(offsets, args.target)


if __name__ == "__main__":
    main()
