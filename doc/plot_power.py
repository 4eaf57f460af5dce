"""Average power from vdd, vrefh and vrefl over a ramp run, as a bar chart.

    python3 doc/plot_power.py build/signoff/risa/spec/ramp/typical/ramp.txt doc/power_split.png
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.ramp import REQUIRED, analyse  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

NAMES = {"v(vdd)": "vdd", "v(vrefh_src)": "vrefh", "v(vrefl_src)": "vrefl"}


def power_split(data, warmup):
    """Average power of each source in uW, and the delivered and dissipated totals, as the ramp measure takes them."""
    result = analyse(data, warmup)
    split = {NAMES[name]: value for name, value in result["source_uw"].items()}
    return split, result["power_uw"], result["dissipation_uw"]


def plot(split, delivered, dissipated, target, title):
    names = list(split)
    values = [split[name] for name in names]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    bars = axis.bar(names, values, color=["tab:blue", "tab:orange", "tab:green"], width=0.5)
    for bar, value in zip(bars, values):
        axis.annotate(f"{value:.2f} uW", (bar.get_x() + bar.get_width() / 2, value),
                      xytext=(0, 4 if value >= 0 else -12), textcoords="offset points",
                      ha="center", fontsize=9)
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_ylabel("average power delivered (uW)")
    axis.set_title(f"{title}: delivered {delivered:.2f} uW, dissipated {dissipated:.2f} uW", fontsize=10)
    axis.set_ylim(min(0.0, min(values)) * 1.3 - 1, max(values) * 1.15)
    axis.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("ramp", help="ramp.txt of a ramp bench run")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--warmup", type=int, default=2, help="sampling edges before the ramp")
    parser.add_argument("--title", default="ramp bench, typical")
    args = parser.parse_args()

    try:
        split, delivered, dissipated = power_split(read(args.ramp, REQUIRED), args.warmup)
    except MeasureError as error:
        sys.exit(f"plot_power: {error}")
    for name, value in split.items():
        print(f"{name} = {value:.3f} uW")
    print(f"delivered = {delivered:.3f} uW")
    print(f"dissipated = {dissipated:.3f} uW")
    plot(split, delivered, dissipated, args.target, args.title)


if __name__ == "__main__":
    main()
