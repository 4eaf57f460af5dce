"""Offset bench: trip points of the core's four slices at once in the loaded fixture, each on its own input."""
import argparse
import os
import re

import numpy as np

from model import blocks

from .offset import PENALTY_MV, trip_point
from .ramp import logic_levels
from .signals import sample, sampling_edges
from .wrdata import MeasureError, main_guard

FIXTURE = os.path.join(blocks.ROOT, "benches", "midscale_fixture.spice")

WARMUP = 2
STEPS = 6
SEARCH_V = 20e-3
WARMUP_V = 0.85

# figure: (thermometer bit, tap that the slice reads)
SLICES = {
    14: ("slice14_mv", "v(xfixture.t14)", "v(xfixture.xdut.tap14)"),
    15: ("pmos_mv", "v(xfixture.xdut.t15)", "v(xfixture.xdut.tap15)"),
    16: ("nmos_mv", "v(xfixture.xdut.t16)", "v(xfixture.xdut.tap16)"),
    17: ("slice17_mv", "v(xfixture.xdut.t17)", "v(xfixture.tap17)"),
}
READ_AFTER = 450e-9
TAP_BEFORE = 5e-9


def split_fixture(text):
    """The fixture with the core's split vin ports brought out, and the rest of the file as it is."""
    header = re.search(r"(?m)^\.subckt\s+midscale_fixture\s+([^\n]*)$", text)
    core = re.search(r"(?m)^(xdut\s[^\n]*(?:\n\+[^\n]*)*)\s+risa_midscale[ \t]*$", text)
    if not header or not core:
        raise MeasureError(f"{FIXTURE}: no midscale_fixture subcircuit with an xdut risa_midscale line")
    ports = " ".join(f"vin{k}" for k in SLICES)
    text = text[:header.end()] + f" {ports}" + text[header.end():]
    core = re.search(r"(?m)^(xdut\s[^\n]*(?:\n\+[^\n]*)*)\s+risa_midscale[ \t]*$", text)
    return text[:core.start()] + f"{core[1]} {ports} risa_midscale_split" + text[core.end():]


def search_deck(run, fixture_file, core_file, wiring):
    """Successive approximation of the four slices at once.

    Each slice's vin sampler has its own source, one slice's share of the converter's vin (31
    kohm and a 31st of its wiring estimate), so its sampler settles and takes back its
    switch-off charge as on the shared net. The fixture's own vin, which still loads the ladder
    and clocks through the other slices, holds mid-scale.
    """
    count = 31
    lines = [
        "* risa comparator trip points of slices 14 to 17 at once, each on its own input",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {core_file}",
        f".include {fixture_file}",
        *blocks.REFERENCES,
        *blocks.CLOCK,
        f"vin vin_src 0 dc {WARMUP_V}",
        "rin vin_src vin 1k",
    ]
    for k in SLICES:
        lines += [f"vin{k} vin{k}_src 0 dc {WARMUP_V}", f"rin{k} vin{k}_src vin{k} {count}k",
                  f"cw_vin{k} vin{k} 0 {{{wiring}/{count}}}"]
    lines.append("xfixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd 0 "
                 + " ".join(f"vin{k}" for k in SLICES) + " midscale_fixture")
    vectors = ["v(clk)", "v(vdd)"] + [f"v(vin{k}_src)" for k in SLICES] + [
        name for _, bit, tap in SLICES.values() for name in (bit, tap)]
    lines.append(".save " + " ".join(vectors))

    total = WARMUP + STEPS
    # a 10 ns maximum step, as the sequential search had
    control = blocks.search_start(total, "10n", len(SLICES))
    for n in range(1, total + 1):
        control += ["let last = length(time) - 1", "let half = v(vdd)[last] / 2"]
        for index, (k, (_, bit, tap)) in enumerate(SLICES.items()):
            if n == WARMUP:
                control += [f"let lo[{index}] = {tap}[last] - {SEARCH_V}", f"let hi[{index}] = {tap}[last] + {SEARCH_V}"]
            if n > WARMUP:
                control += [f"let mid = (lo[{index}] + hi[{index}]) / 2", f"if {bit}[last] gt half",
                            f"  let hi[{index}] = mid", "else", f"  let lo[{index}] = mid", "end"]
            if WARMUP <= n < total:
                control += [f"let next = (lo[{index}] + hi[{index}]) / 2", f"alter vin{k} dc = $&next"]
        if n < total:
            control.append("resume")
    written, files = blocks.write_vectors("offset", vectors)
    control += written + [".endc", ".end", ""]
    return "\n".join(lines + control), files, vectors


def analyse(data):
    """Offset of each slice against its tap in mV, or the penalty where the search did not bracket it."""
    time = data["time"]
    vdd, edges = sampling_edges(data)
    if edges.size != WARMUP + STEPS:
        raise MeasureError(f"{edges.size} sampling edges, {WARMUP + STEPS} expected")
    judged = edges[WARMUP:]
    result = {}
    for k, (figure, bit, tap_name) in SLICES.items():
        vin = sample(time, data[f"v(vin{k}_src)"], judged)
        bits = logic_levels(sample(time, data[bit], judged + READ_AFTER), vdd)
        trip = trip_point(vin, bits)
        tap = float(np.median(sample(time, data[tap_name], judged - TAP_BEFORE)))
        result[figure] = PENALTY_MV if trip is None else (trip - tap) * 1e3
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    run = blocks.Run()
    with open(run.netlist) as handle:
        core = blocks.split_core(handle.read())
    core_file, fixture_file = run.path("risa_midscale_split.spice"), run.path("midscale_fixture_split.spice")
    with open(core_file, "w") as handle:
        handle.write(core)
    with open(FIXTURE) as handle:
        fixture = split_fixture(handle.read())
    with open(fixture_file, "w") as handle:
        handle.write(fixture)
    wiring = blocks.spice_value(blocks.converter_lines(r"^cw_vin\s")[0].split()[3])

    deck, files, vectors = search_deck(run, fixture_file, core_file, wiring)
    run.simulate("offset", deck)
    result = analyse(blocks.read_vectors(run, files, vectors))
    print("Offsets in mV against each slice's tap, every slice searched at once on its own share of vin")
    for figure, value in result.items():
        print(f"{figure} = {value:.4f}")
    print(f"cpu_offset_s = {run.cpu_s['offset']:.1f}")


if __name__ == "__main__":
    main_guard(main)
