"""Missing codes, code errors and the delivered power of the full-scale ramp."""
import argparse
import os

import numpy as np

from .signals import sampling_edges, sample
from .wrdata import MeasureError, main_guard, read, run_folder

BITS = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)"]
SUPPLIES = [("v(vdd)", "i(vsupply)"), ("v(vrefh_src)", "i(vrh)"), ("v(vrefl_src)", "i(vrl)")]
REQUIRED = ["v(vin_src)", "v(clk)", "v(valid)"] + BITS + [name for pair in SUPPLIES for name in pair]

# d is read this long before the next sampling edge, well inside its stable half period
READ_BEFORE = 20e-9


def ideal_codes(vin, vrefl, vrefh):
    lsb = (vrefh - vrefl) / 32
    return np.clip(np.floor((vin - vrefl) / lsb), 0, 31).astype(int)


def logic_levels(values, vdd):
    """0 or 1 for each value within 10% of a rail, -1 where it is neither."""
    levels = np.full(values.shape, -1)
    levels[values < 0.1 * vdd] = 0
    levels[values > 0.9 * vdd] = 1
    return levels


def analyse(data, warmup):
    time = data["time"]
    vdd, edges = sampling_edges(data)
    vrefh = float(np.median(data["v(vrefh_src)"]))
    vrefl = float(np.median(data["v(vrefl_src)"]))

    if edges.size < warmup + 2:
        raise MeasureError(f"only {edges.size} sampling edges, {warmup} of them warm-up")
    judged = edges[warmup:-1]
    reads = edges[warmup + 1:] - READ_BEFORE

    vin = sample(time, data["v(vin_src)"], judged)
    ideal = ideal_codes(vin, vrefl, vrefh)

    bits = np.array([logic_levels(sample(time, data[name], reads), vdd) for name in BITS])
    valid = logic_levels(sample(time, data["v(valid)"], reads), vdd)
    known = np.all(bits >= 0, axis=0) & (valid == 1)
    code = np.where(known, np.sum(bits * (1 << np.arange(5))[:, None], axis=0), -100)

    missing = sorted(set(range(32)) - set(code[known].tolist()))
    errors = int(np.sum(np.abs(code - ideal) > 1))

    # Each source's own average power. A source that sinks current on average (vrefl takes the
    # ladder current at 0.5 V) gives nothing back, so it counts as zero in the delivered power,
    # which is what the power row judges. The dissipation in risa is printed beside it.
    start, stop = judged[0], edges[-1]
    window = (time >= start) & (time <= stop)
    average = {v: np.trapezoid(-data[v][window] * data[i][window], time[window]) / (stop - start)
               for v, i in SUPPLIES}
    delivered_w = sum(max(value, 0.0) for value in average.values())
    dissipated_w = sum(average.values())
    ladder_w = average["v(vrefh_src)"] + average["v(vrefl_src)"]

    return {
        "conversions": int(judged.size),
        "missing_codes": len(missing),
        "code_errors": errors,
        "power_uw": delivered_w * 1e6,
        "dissipation_uw": dissipated_w * 1e6,
        "ladder_uw": ladder_w * 1e6,
        "source_uw": {v: value * 1e6 for v, value in average.items()},
        "table": np.column_stack([judged, vin, ideal, code]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmup", type=int, required=True, help="sampling edges before the ramp")
    parser.add_argument("--file", default="ramp.txt")
    args = parser.parse_args()

    folder = run_folder()
    result = analyse(read(os.path.join(folder, args.file), REQUIRED), args.warmup)
    np.savetxt(os.path.join(folder, "ramp_codes.csv"), result["table"], delimiter=",",
               header="time_s,vin_v,ideal_code,code", fmt=["%.9e", "%.6f", "%d", "%d"])
    print(f"conversions = {result['conversions']}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"code_errors = {result['code_errors']}")
    print("power_uw is the power that the sources deliver; a sinking source counts as zero")
    print(f"power_uw = {result['power_uw']:.3f}")
    print(f"dissipation_uw = {result['dissipation_uw']:.3f}")
    print(f"ladder_uw = {result['ladder_uw']:.3f}")
    for name, label in [("v(vdd)", "vdd"), ("v(vrefh_src)", "vrefh"), ("v(vrefl_src)", "vrefl")]:
        print(f"source_{label}_uw = {result['source_uw'][name]:.3f}")


if __name__ == "__main__":
    main_guard(main)
