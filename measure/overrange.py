"""Output code at each input level of the overrange bench, read from the conversions of the ramp reader."""
import argparse
import os

import numpy as np

from .ramp import REQUIRED, analyse
from .wrdata import MeasureError, main_guard, read, run_folder

PENALTY_CODE = 99


def figure_name(level):
    return "code_at_" + f"{level:g}".replace(".", "v")


def codes_at_levels(table, levels, per_level):
    """Code of each level, or the penalty where its conversions disagree or a bit is unknown."""
    codes = table[:, 3].astype(int)
    if codes.size != len(levels) * per_level:
        raise MeasureError(f"{codes.size} conversions for {len(levels)} levels of {per_level}")
    result = {}
    for index, level in enumerate(levels):
        group = codes[index * per_level:(index + 1) * per_level]
        known = np.all(group >= 0) and np.all(group == group[0])
        result[figure_name(level)] = int(group[0]) if known else PENALTY_CODE
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--levels", required=True, help="input levels in volts, in the deck's order")
    parser.add_argument("--per-level", type=int, required=True)
    parser.add_argument("--file", default="overrange.txt")
    args = parser.parse_args()

    levels = [float(level) for level in args.levels.split(",")]
    result = analyse(read(os.path.join(run_folder(), args.file), REQUIRED), args.warmup)
    for name, code in codes_at_levels(result["table"], levels, args.per_level).items():
        print(f"{name} = {code}")
    print(f"code_errors = {result['code_errors']}")


if __name__ == "__main__":
    main_guard(main)
