"""Plots output code against input for a ramp run (ramp_codes.csv from measure.ramp)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    table = np.loadtxt(source, delimiter=",", ndmin=2)
    if table.shape[0] == 0 or table.shape[1] != 4:
        sys.exit(f"{source}: expected rows of time, vin, ideal code and code")
    vin, ideal, code = table[:, 1], table[:, 2], table[:, 3]

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.step(vin, ideal, where="post", color="0.6", label="ideal")
    axis.plot(vin, code, ".", markersize=4, label="risa_adc, transistors")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("output code")
    axis.set_yticks(range(0, 32, 4))
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ramp.py RAMP_CODES_CSV OUTPUT_PNG")
    main(sys.argv[1], sys.argv[2])
