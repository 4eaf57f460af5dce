"""Power-down current, loads from a release to valid, and the first valid code against the settled one.

A release is pd falling (power-down bench) or rst_n rising (power-up bench). From it, every
falling edge of the converter's internal clk_n, which clocks the output register, is a load.
After power-up with clk high the clock gate may come up disabled, and then the first falling
edge of clk loads nothing. The code of a load is read from d and valid 400 ns after its edge. The first valid code must equal the code of the loads after it, which sample the same
input with the ladder settled.
"""
import argparse
import os

import numpy as np

from .ramp import ideal_codes, logic_levels
from .signals import crossings, sample
from .wrdata import MeasureError, main_guard, read, run_folder

READ_AFTER = 400e-9
LOADS_TO_VALID = 4
SETTLE_BEFORE_WINDOW = 2e-6
SUPPLIES = [("v(vdd)", "i(vsupply)"), ("v(vrefh_src)", "i(vrh)"), ("v(vrefl_src)", "i(vrl)")]


def names(suffix):
    """The vectors of one converter: xadc with outputs d0, or xadc1 with outputs d0_1."""
    instance = "xadc" + suffix.lstrip("_")
    return {"bits": [f"v(d{bit}{suffix})" for bit in range(5)], "valid": f"v(valid{suffix})",
            "vin": f"v(vin_src{suffix})", "clock": f"v({instance}.clk_n)"}


def release(data, start, stop, outputs, settled, vdd, vrefl, vrefh):
    """Loads from a release at start to valid, the first valid code and the settled codes.

    Loads are the falling edges of the internal clock in (start, stop). Returns a dict, or raises
    MeasureError when the record ends before the settled loads.
    """
    time = data["time"]
    falls = crossings(time, data[outputs["clock"]], vdd / 2, -1)
    falls = falls[(falls > start) & (falls < stop)]
    reads = falls + READ_AFTER
    if reads.size == 0 or reads[-1] > time[-1]:
        raise MeasureError(f"the record ends before the loads after the release at {start * 1e6:.3f} us")

    bits = np.array([logic_levels(sample(time, data[name], reads), vdd) for name in outputs["bits"]])
    valid = logic_levels(sample(time, data[outputs["valid"]], reads), vdd)
    known = np.all(bits >= 0, axis=0) & (valid >= 0)
    codes = np.where(known, np.sum(bits * (1 << np.arange(5))[:, None], axis=0), -1)

    # d must read 0 until valid
    high = np.nonzero(valid == 1)[0]
    if high.size == 0:
        return {"loads": 0, "first": -1, "settled": [], "zero_before": bool(np.all(codes == 0)),
                "stays_valid": False, "ideal": -1}
    first = int(high[0])
    after = list(range(first + 1, first + 1 + settled))
    if after[-1] >= codes.size:
        raise MeasureError(f"only {codes.size - first - 1} loads follow the first valid one, "
                           f"{settled} needed for the settled code")
    rises = crossings(time, data[outputs["clock"]], vdd / 2, +1)
    vin = sample(time, data[outputs["vin"]], rises[rises < falls[first]][-1:])
    return {
        "loads": first + 1,
        "first": int(codes[first]),
        "settled": [int(codes[index]) for index in after],
        "zero_before": bool(np.all(codes[:first] == 0)),
        "stays_valid": bool(np.all(valid[first:first + 1 + settled] == 1)),
        "ideal": int(ideal_codes(vin, vrefl, vrefh)[0]),
    }


def judge(result):
    """True when the first valid code equals every settled code and d read 0 before it."""
    return (result["loads"] > 0 and result["zero_before"] and result["stays_valid"]
            and result["first"] >= 0 and all(code == result["first"] for code in result["settled"]))


def average_current(data, start, stop):
    """Each source's average delivered current over [start, stop], in amperes."""
    time = data["time"]
    window = (time >= start) & (time <= stop)
    return {v: -np.trapezoid(data[i][window], time[window]) / (stop - start) for v, i in SUPPLIES}


def analyse_powerdown(data, window, settled):
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    vrefl = float(np.median(data["v(vrefl_src)"]))
    vrefh = float(np.median(data["v(vrefh_src)"]))
    rises = crossings(time, data["v(pd)"], vdd / 2, +1)
    falls = crossings(time, data["v(pd)"], vdd / 2, -1)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("pd never rises and falls in the record")

    start, stop = window
    holding = [(rise, next((fall for fall in falls if fall > rise), np.inf)) for rise in rises]
    if not any(rise + SETTLE_BEFORE_WINDOW <= start and stop <= fall for rise, fall in holding):
        raise MeasureError(f"the current window {start * 1e6:g} to {stop * 1e6:g} us is not inside a "
                           f"power-down at least {SETTLE_BEFORE_WINDOW * 1e6:g} us after pd rose")
    currents = average_current(data, start, stop)

    wakes = []
    for fall in falls:
        later = rises[rises > fall]
        stop_at = later[0] if later.size else time[-1]
        wakes.append(release(data, fall, stop_at, names(""), settled, vdd, vrefl, vrefh))
    return currents, wakes


def analyse_powerup(data, suffixes, settled):
    time = data["time"]
    vdd = float(np.max(data["v(vdd)"]))
    vrefl = float(data["v(vrefl_src)"][-1])
    vrefh = float(data["v(vrefh_src)"][-1])
    released = crossings(time, data["v(rst_n)"], vdd / 2, +1)
    if released.size != 1:
        raise MeasureError(f"rst_n rises {released.size} times, once expected")
    return [release(data, released[0], time[-1], names(suffix), settled, vdd, vrefl, vrefh)
            for suffix in suffixes]


def worst_loads(results):
    """The count of loads to valid farthest from four."""
    return max((result["loads"] for result in results), key=lambda loads: abs(loads - LOADS_TO_VALID))


def report(results, label):
    for number, result in enumerate(results, 1):
        print(f"{label} {number}: loads to valid {result['loads']}, first valid code {result['first']}, "
              f"settled {result['settled']}, ideal {result['ideal']}, d 0 before valid "
              f"{'yes' if result['zero_before'] else 'no'}")
    print(f"loads_to_valid = {worst_loads(results)}")
    print(f"wake_mismatches = {sum(not judge(result) for result in results)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--power-up", metavar="SUFFIXES",
                        help="power-up record: comma-separated output suffixes of its converters")
    parser.add_argument("--window", help="current window in us, START,STOP, inside a power-down")
    parser.add_argument("--settled", type=int, default=2, help="loads after the first valid one")
    parser.add_argument("--file", default="powerdown.txt")
    args = parser.parse_args()
    if args.settled < 1:
        raise MeasureError("--settled must be at least 1")

    if args.power_up:
        suffixes = args.power_up.split(",")
        required = ["v(rst_n)", "v(vdd)", "v(vrefl_src)", "v(vrefh_src)"]
        required += [name for suffix in suffixes for name in
                     names(suffix)["bits"] + [names(suffix)["valid"], names(suffix)["vin"], names(suffix)["clock"]]]
        data = read(os.path.join(run_folder(), args.file), required)
        report(analyse_powerup(data, suffixes, args.settled), "converter")
        return

    if not args.window:
        raise MeasureError("--window is needed for a power-down record")
    window = tuple(float(value) * 1e-6 for value in args.window.split(","))
    required = ["v(pd)", "v(vin_src)", "v(valid)", "v(xadc.clk_n)"] + names("")["bits"]
    required += [name for pair in SUPPLIES for name in pair]
    data = read(os.path.join(run_folder(), args.file), required)
    currents, wakes = analyse_powerdown(data, window, args.settled)
    for (source, _), label in zip(SUPPLIES, ["vdd", "vrefh", "vrefl"]):
        print(f"i_{label}_na = {currents[source] * 1e9:.4f}")
    print(f"pd_current_na = {sum(abs(value) for value in currents.values()) * 1e9:.4f}")
    report(wakes, "wake-up")


if __name__ == "__main__":
    main_guard(main)
