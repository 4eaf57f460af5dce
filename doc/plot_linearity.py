"""DNL and INL against code from model bench runs (transitions.csv: code, transition_v), one line a run.

    python3 doc/plot_linearity.py build/signoff/risa/spec/model/fast_hot_sample_* doc/linearity.png
"""
import argparse
import csv
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

CODES = 31
DNL_LIMIT = 0.8
INL_LIMIT = 0.7


def read_transitions(path):
    """Transition voltages of codes 1 to 31, in code order."""
    if os.path.isdir(path):
        path = os.path.join(path, "transitions.csv")
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.lstrip("#").strip() for line in handle if line.strip()]
    reader = csv.DictReader(rows)
    if not reader.fieldnames or not {"code", "transition_v"} <= {name.strip() for name in reader.fieldnames}:
        sys.exit(f"{path}: needs the columns code and transition_v")
    transitions = {}
    for row in reader:
        row = {key.strip(): value for key, value in row.items()}
        try:
            transitions[int(row["code"])] = float(row["transition_v"])
        except (TypeError, ValueError):
            sys.exit(f"{path}: unparsed row {row}")
    if sorted(transitions) != list(range(1, CODES + 1)):
        sys.exit(f"{path}: needs one row for each code 1 to {CODES}")
    values = np.array([transitions[code] for code in range(1, CODES + 1)])
    if not np.all(np.isfinite(values)):
        sys.exit(f"{path}: non-finite transition")
    return values


def linearity(transitions):
    """DNL of codes 1 to 30 and INL at transitions 1 to 31, in LSB, against the endpoint line."""
    lsb = (transitions[-1] - transitions[0]) / (CODES - 1)
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(CODES)
    return dnl, inl


def label(path):
    """The sample number of a run folder named CORNER_sample_N, else the folder's name."""
    folder = os.path.basename(os.path.normpath(path if os.path.isdir(path) else os.path.dirname(path)))
    match = re.search(r"_sample_(\d+)$", folder)
    return match.group(1) if match else folder


def run_order(path):
    name = label(path)
    return (0, int(name), "") if name.isdigit() else (1, 0, name)


def plot(results, target, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for name, (dnl, inl) in results.items():
        top.plot(np.arange(1, CODES), dnl, linewidth=0.8, label=name)
        bottom.plot(np.arange(1, CODES + 1), inl, linewidth=0.8)
    for axis, limit, label in ((top, DNL_LIMIT, "DNL (LSB)"), (bottom, INL_LIMIT, "INL (LSB)")):
        for sign in (-1, 1):
            axis.axhline(sign * limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_ylim(-1.2 * limit, 1.2 * limit)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    worst_dnl = max(np.max(np.abs(dnl)) for dnl, _ in results.values())
    worst_inl = max(np.max(np.abs(inl)) for _, inl in results.values())
    top.set_title(f"{title}: worst |DNL| {worst_dnl:.2f}, |INL| {worst_inl:.2f} LSB", fontsize=9)
    bottom.set_xlabel("code", fontsize=8)
    bottom.set_xticks(range(0, 32, 4))
    if len(results) <= 10:
        top.legend(fontsize=6, ncol=10, loc="lower center", frameon=False, title="sample",
                   title_fontsize=6, handlelength=1.0, columnspacing=0.8)
    figure.tight_layout()
    # ten antialiased lines make a large RGBA file, and 64 colours look the same
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="model bench run folders, or their transitions.csv")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--title", default="model")
    args = parser.parse_args()

    results = {}
    for run in sorted(args.runs, key=run_order):
        name = label(run)
        dnl, inl = linearity(read_transitions(run))
        results[name] = (dnl, inl)
        print(f"{name}: worst |DNL| {np.max(np.abs(dnl)):.3f} LSB, worst |INL| {np.max(np.abs(inl)):.3f} LSB")
    plot(results, args.target, args.title)


if __name__ == "__main__":
    main()
