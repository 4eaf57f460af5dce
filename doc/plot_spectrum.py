"""Spectrum of a model bench's coherent sine record (codes_sine.csv, one code a line).

    python3 doc/plot_spectrum.py build/signoff/risa/spec/model/typical_sample_1 doc/spectrum.png
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FULL_SCALE_CODES = 32


def read_codes(path, points):
    if os.path.isdir(path):
        path = os.path.join(path, "codes_sine.csv")
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError as error:
        sys.exit(f"{path}: unparsed line ({error})")
    if codes.size != points:
        sys.exit(f"{path}: {codes.size} codes, expected {points}")
    if np.any((codes < 0) | (codes >= FULL_SCALE_CODES)):
        sys.exit(f"{path}: code outside 0 to {FULL_SCALE_CODES - 1}")
    return codes


def spectrum(codes):
    """Bin powers in dBFS (one-sided, no window) and the SNDR of the largest bin against all others."""
    points = codes.size
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / points
    power = amplitude ** 2
    signal = 1 + int(np.argmax(power[1:]))
    sndr = 10 * np.log10(power[signal] / (np.sum(power[1:]) - power[signal]))
    dbfs = 20 * np.log10(np.maximum(amplitude, 1e-12) / (FULL_SCALE_CODES / 2))
    return dbfs, signal, sndr


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", help="model bench run folder, or its codes_sine.csv")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--points", type=int, default=4096)
    parser.add_argument("--rate-mhz", type=float, default=1.0, help="sampling rate")
    parser.add_argument("--title", default="model")
    args = parser.parse_args()

    codes = read_codes(args.run, args.points)
    dbfs, signal, sndr = spectrum(codes)
    frequency = np.arange(dbfs.size) * args.rate_mhz / args.points
    enob = (sndr - 1.76) / 6.02
    print(f"input bin {signal} ({frequency[signal]:.4f} MHz), {dbfs[signal]:.2f} dBFS, "
          f"SNDR {sndr:.2f} dB, ENOB {enob:.2f} bits")

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(frequency[1:], dbfs[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_xlim(0, args.rate_mhz / 2)
    axis.set_ylim(max(-120.0, dbfs[1:].min() - 5), 5)
    axis.set_title(f"{args.title}: input {frequency[signal]:.3f} MHz, {args.points} points, "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.target)


if __name__ == "__main__":
    main()
