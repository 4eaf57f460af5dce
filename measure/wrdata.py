"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path, required=()):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: empty or truncated ({len(lines)} lines)")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header must start with time and name each vector once")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    data = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return data


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def main_guard(function):
    """Run a measurement's main, turning a MeasureError into a message and exit status 1."""
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
