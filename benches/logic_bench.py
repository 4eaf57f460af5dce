#!/usr/bin/env python3
"""Run the output logic's testbench and reset test in Icarus around the real-number model."""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
MODEL = REPO / "model" / "risa_model.sv"
RTL = REPO / "rtl" / "risa_logic.sv"

VREFL = 0.5
VREFH = 1.3
LSB = (VREFH - VREFL) / 32
OFFSET_V = 4e-3
SEED = 1

# Timing of the model, fixed here so that the logic is tested without a transistor run
TIMING = {
    "vdd": 1.8,
    "vrefl": VREFL,
    "tau_s": 2e-9,
    "aperture_s": 1e-9,
    "t0_p_s": 6e-9,
    "tau_p_s": 1.2e-9,
    "t0_n_s": 4e-9,
    "tau_n_s": 0.8e-9,
    "noise_v": 0.0,
    # the ladder's slowest mode at slow_cold in the architecture plan, Power-down mode
    "ladder_tau_s": 200e-9,
}

# figures that each testbench must print
BENCHES = {
    "logic_bench": ["checks", "codes_covered", "failures", "power_downs", "near_edge_power_downs"],
    "logic_reset": ["reset_samples", "reset_releases", "near_edge_releases", "unknown_outputs",
                    "reset_checks", "reset_failures"],
}


class BenchError(Exception):
    pass


def trip_points(seed=SEED):
    """Tap plus a random offset of a few mV for slices 1 to 31."""
    draw = random.Random(seed)
    trips = [VREFL + k * LSB + draw.uniform(-OFFSET_V, OFFSET_V) for k in range(1, 32)]
    if any(upper <= lower for lower, upper in zip(trips, trips[1:])):
        raise BenchError("the trip points are not monotonic")
    return trips


def parameters(seed=SEED):
    lines = [f"{key} {value:g}" for key, value in TIMING.items()]
    for k, trip in enumerate(trip_points(seed), start=1):
        lines += [f"tap {k} {VREFL + k * LSB:.6f}", f"trip {k} {trip:.6f}"]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """{name: integer} of the lines 'name = N', each of the names printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if not re.fullmatch(r"-?\d+", match[2]):
            raise BenchError(f"{match[1]} is not an integer: {match[2]}")
        if match[1] in found:
            raise BenchError(f"{match[1]} was printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return {name: found[name] for name in names}


def judge(figures):
    """A testbench that checked nothing, or missed part of its stimuli, has not run."""
    if min(figures["checks"], figures["reset_samples"], figures["reset_checks"]) <= 0:
        raise BenchError("a testbench made no check")
    if figures["codes_covered"] != 32:
        raise BenchError(f"the checks covered {figures['codes_covered']} of the 32 codes")
    if figures["near_edge_releases"] <= 0:
        raise BenchError("no reset was released near a clock edge")
    if figures["near_edge_power_downs"] <= 0:
        raise BenchError("pd was never released near a clock edge")
    if min(figures["failures"], figures["unknown_outputs"], figures["reset_failures"]) < 0:
        raise BenchError("a negative count")


def combine(figures):
    """Figures to print, with failures counting the failed checks of both testbenches."""
    combined = dict(figures)
    combined["bench_failures"] = figures["failures"]
    combined["failures"] = figures["failures"] + figures["reset_failures"]
    return combined


def simulate(name, folder, parameter_file, rtl):
    binary = folder / name
    log = folder / f"{name}.log"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), str(REPO / "benches" / f"{name}.sv"),
                    str(MODEL), str(rtl)]
    done = subprocess.run(compile_line, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"{name} does not compile: {(done.stdout + done.stderr).strip()[:400]}")

    # the model keeps the path in 256 characters, so it is given relative to the run folder
    done = subprocess.run(["vvp", "-n", str(binary), f"+risa_params={parameter_file.name}"],
                          capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"{name} stopped with exit {done.returncode}, see {log}")
    return read_figures(done.stdout, BENCHES[name])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None,
                        help="folder of the run (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--rtl", type=Path, default=RTL, help="register to test")
    args = parser.parse_args()
    folder = (args.out or Path(os.environ.get("SIGNOFF_DIR") or REPO / "build" / "logic")).resolve()

    try:
        missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not on PATH: {', '.join(missing)}")
        for path in (MODEL, args.rtl):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        folder.mkdir(parents=True, exist_ok=True)
        parameter_file = folder / "risa_params.txt"
        parameter_file.write_text(parameters())

        figures = {}
        for name in BENCHES:
            figures |= simulate(name, folder, parameter_file, args.rtl.resolve())
        judge(figures)
        figures = combine(figures)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
