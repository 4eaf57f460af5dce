"""Time after the sampling edge from which all 31 1-of-N lines of the array rest on their ideal rails."""
import argparse
import os

import numpy as np

from .decode import PENALTY_NS, WINDOW, settle_time
from .ramp import ideal_codes
from .signals import sampling_edges, sample
from .wrdata import MeasureError, main_guard, read, run_folder

LINES = {k: f"v(onehot{k})" for k in range(1, 32)}
REQUIRED = ["v(clk)", "v(vdd)", "v(vin_src)", "v(vrefl_src)", "v(vrefh_src)"] + list(LINES.values())
CODES = 32


def analyse(data, warmup, every_code=False):
    """valid_ns, wrong_lines and conversions of a record; every_code asks for codes 0 to 31 once each."""
    time = data["time"]
    vrefl = float(np.median(data["v(vrefl_src)"]))
    vrefh = float(np.median(data["v(vrefh_src)"]))
    vdd, edges = sampling_edges(data)
    judged = [edge for edge in edges[warmup:] if edge + WINDOW <= time[-1]]
    if not judged:
        raise MeasureError(f"no conversion after {warmup} warm-up edges fits in the record")

    codes = ideal_codes(sample(time, data["v(vin_src)"], judged), vrefl, vrefh)
    if every_code and sorted(codes.tolist()) != list(range(CODES)):
        raise MeasureError(f"the judged conversions are codes {codes.tolist()}, not 0 to {CODES - 1} once each")

    # code 0 leaves every line low
    worst, wrong = 0.0, 0
    for edge, code in zip(judged, codes):
        for k, name in LINES.items():
            delay = settle_time(time, data[name], k == code, vdd, edge, edge + WINDOW)
            if delay is None:
                wrong += 1
                worst = PENALTY_NS
            else:
                worst = max(worst, delay * 1e9)
    return {"valid_ns": worst, "wrong_lines": wrong, "conversions": len(judged)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--every-code", action="store_true", help="fail unless codes 0 to 31 are judged once each")
    parser.add_argument("--file", default="staircase.txt")
    args = parser.parse_args()

    data = read(os.path.join(run_folder(), args.file), REQUIRED)
    result = analyse(data, args.warmup, args.every_code)
    print(f"conversions = {result['conversions']}")
    print(f"wrong_lines = {result['wrong_lines']}")
    print(f"valid_ns = {result['valid_ns']:.3f}")


if __name__ == "__main__":
    main_guard(main)
