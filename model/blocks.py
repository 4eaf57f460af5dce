"""Block simulations on transistors behind the real-number model's parameters."""
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from measure import trips
from measure.offset import trip_point
from measure.ramp import logic_levels
from measure.signals import crossings, sample, sampling_edges
from measure.wrdata import MeasureError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "benches", "midscale_fixture.spice")
CONVERTER = os.path.join(ROOT, "cells", "risa_adc.spice")
# Block runs of one sign-off, kept by what they simulate (see Run.simulate); `make signoff`
# empties it before it starts, so a sign-off simulates every block run at least once.
BLOCK_RUNS = os.path.join(ROOT, "build", "block_runs")
ARRAY = os.path.join(ROOT, "cells", "risa_array.spice")

WARMUP = 2
STEPS = 7
SEARCH_V = 20e-3
RESOLUTION_V = 2 * SEARCH_V / 2 ** STEPS

# lines of an ngspice log that void its results
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|^Too (few|many) parameters for subcircuit|is not a valid .* line, ignored", re.M)


class Run:
    """The corner, seed and folders that signoff gives a command bench."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vrefh = float(os.environ["SIGNOFF_VREFH"])
            self.vrefl = float(os.environ["SIGNOFF_VREFL"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set") from None
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        self.lsb = (self.vrefh - self.vrefl) / 32
        self.cpu_s = {}

    def path(self, name):
        return os.path.join(self.folder, name)

    def simulate(self, name, deck):
        """Write and run one deck in the run folder; its CPU time is kept under its name.

        The model, agreement and shared-input benches run the same block simulations at the
        same corner and seed (the agreement bench at the model bench's nominal runs, the
        shared-input bench at its first three fast_hot samples). A run is kept in BLOCK_RUNS
        under a digest of all that it simulates, and a twin reads its files back instead of
        simulating again: its CPU time is then zero, and the bench says so on stderr. A lock
        makes a twin that starts while the run is under way wait for it.
        """
        deck_path, log_path = self.path(f"{name}.sp"), self.path(f"{name}.log")
        with open(deck_path, "w") as handle:
            handle.write(deck)
        kept = os.path.join(BLOCK_RUNS, run_key(deck, self.folder))
        os.makedirs(BLOCK_RUNS, exist_ok=True)
        with open(f"{kept}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if os.path.isfile(os.path.join(kept, DONE)):
                for file in sorted(os.listdir(kept)):
                    if file != DONE:
                        shutil.copyfile(os.path.join(kept, file), self.path(file))
                self.cpu_s[name] = 0.0
                print(f"block run {name}: read back from {kept}, simulated by another bench of this sign-off",
                      file=sys.stderr)
                return read_text(log_path)
            before_files = snapshot(self.folder)
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            with open(log_path, "w") as log:
                done = subprocess.run(["ngspice", "-b", deck_path], cwd=self.folder, stdout=log,
                                      stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu_s[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
            text = read_text(log_path)
            failed = FAILED.search(text)
            if done.returncode != 0 or failed:
                reason = failed[0].strip() if failed else f"exit code {done.returncode}"
                raise MeasureError(f"ngspice {name}: {reason}; see {log_path}")
            keep(self.folder, before_files, deck_path, kept)
        return text


DONE = "done"


def read_text(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def snapshot(folder):
    """Name, size and modification time of every file in folder."""
    found = {}
    for entry in os.scandir(folder):
        if entry.is_file():
            status = entry.stat()
            found[entry.name] = (status.st_size, status.st_mtime_ns)
    return found


def keep(folder, before, deck_path, kept):
    """Copy the files that a run wrote in folder (its log and data) to kept, then mark it done."""
    written = [name for name, status in snapshot(folder).items()
               if before.get(name) != status and os.path.join(folder, name) != deck_path]
    partial = f"{kept}.partial"
    shutil.rmtree(partial, ignore_errors=True)
    os.makedirs(partial)
    for name in written:
        shutil.copyfile(os.path.join(folder, name), os.path.join(partial, name))
    open(os.path.join(partial, DONE), "w").close()
    shutil.rmtree(kept, ignore_errors=True)
    os.rename(partial, kept)


INCLUDE = re.compile(r"(?im)^\s*\.(include|lib)\s+(\S+)(.*)$")


def run_key(deck, folder):
    """A digest of all that a block run simulates.

    The deck with each included file replaced by a digest of it: the run folder's header and
    netlist and the project's files by their lines other than comments (the netlist's first
    line names its bench), and files of the kit by path, size and modification time. The
    corner, seed and supplies that signoff sets, its ngspice start-up file and the ngspice
    binary are part of it too.
    """
    digest = hashlib.sha256()
    digest.update(INCLUDE.sub(lambda match: f".{match[1]} {file_key(match[2], folder)}{match[3]}", deck).encode())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}\n".encode())
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if os.path.isfile(init):
        digest.update(read_text(init).encode())
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise MeasureError("ngspice is not on the path")
    status = os.stat(ngspice)
    digest.update(f"{ngspice} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()


def file_key(path, folder):
    """The digest that stands for an included file in a run's key."""
    full = os.path.realpath(os.path.join(folder, path.strip("'\"")))
    if not os.path.isfile(full):
        raise MeasureError(f"{path}: an included file that does not exist")
    inside = [os.path.realpath(place) + os.sep for place in (folder, ROOT)]
    if not any(full.startswith(place) for place in inside):
        status = os.stat(full)
        return f"{full}:{status.st_size}:{status.st_mtime_ns}"
    lines = [line for line in read_text(full).splitlines() if not line.lstrip().startswith("*")]
    nested = "\n".join(INCLUDE.sub(lambda match: f".{match[1]} {file_key(match[2], os.path.dirname(full))}{match[3]}",
                                   line) for line in lines)
    return hashlib.sha256(nested.encode()).hexdigest()


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return found[0]


def split_core(netlist_text):
    """The core with the series resistor of each slice's vin sampler on a port of its own.

    Inside the drawn core the four slices share one vin net. Each resistor's vin terminal is
    moved to a new port vin14 to vin17, and the wiring capacitance stays on the old vin net.
    """
    core = subcircuit(netlist_text, "risa_midscale")
    moved = set()
    core = re.sub(r"(?im)^x.*res_high_po.*$", lambda match: reroute_line(match[0], moved), core)
    if moved != {"14", "15", "16", "17"}:
        raise MeasureError(f"the core's vin sampler resistors found for slices {sorted(moved)}, not 14 to 17")
    header = re.match(r"(?is)\.subckt\s+risa_midscale\s+([^\n]*(?:\n\+[^\n]*)*)", core)
    ports = " ".join(header[1].replace("\n+", " ").split())
    body = core[header.end():]
    return f".subckt risa_midscale_split {ports} vin14 vin15 vin16 vin17{body}\n"


def reroute_line(line, moved):
    """The line with its vin terminal renamed, where it is the series resistor of a slice's vin sampler."""
    words = line.split()
    nodes = words[1:3]
    series = [re.fullmatch(r"xs(\d+)_xsamplevin_series", node) for node in nodes]
    found = [match[1] for match in series if match]
    if "vin" not in nodes or not found:
        return line
    moved.add(found[0])
    return " ".join([words[0], *(f"vin{found[0]}" if node == "vin" else node for node in nodes), *words[3:]])


def spice_value(text):
    """A SPICE number with its scale suffix (60f) as a float."""
    found = re.fullmatch(r"(?i)([-+0-9.e]+)(meg|[fpnumk])?", text)
    if not found:
        raise MeasureError(f"{text} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(found[1]) * scale.get((found[2] or "").lower(), 1.0)


def converter_lines(pattern, path=CONVERTER):
    """Lines of the converter's own netlist, so the bench follows its slices, top segment and wire loads."""
    with open(path) as handle:
        found = [line.strip() for line in handle if re.match(pattern, line)]
    if not found:
        raise MeasureError(f"no line {pattern} in {path}")
    return found


def extracted_slices(netlist_text):
    """True where both slice kinds of the integration probes are extractions, False where both are schematics."""
    kinds = {cell: "xcomparator_latchp" in subcircuit(netlist_text, cell) for cell in ("risa_slice_p_low", "risa_slice_n")}
    if len(set(kinds.values())) != 1:
        raise MeasureError(f"one slice kind is extracted and the other is not: {kinds}")
    return kinds["risa_slice_n"]


# supply, references behind 100 ohm, and clk with 1 ns edges and its 50% points on whole microseconds
REFERENCES = [
    "vsupply vdd 0 {vdd}",
    "vrh vrefh_src 0 {vrefh}",
    "rrh vrefh_src vrefh 100",
    "vrl vrefl_src 0 {vrefl}",
    "rrl vrefl_src vrefl 100",
]
CLOCK = [
    "vclk clk_src 0 pulse(0 {vdd} 0.9995u 1n 1n 499n 1u)",
    "rclk clk_src clk 50",
]


def write_vectors(name, vectors, per_file=24):
    """wrdata lines, a few vectors a file so that no control line grows too long."""
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    files = []
    for start in range(0, len(vectors), per_file):
        files.append(f"{name}{start // per_file}.txt")
        lines.append(f"wrdata {files[-1]} " + " ".join(vectors[start:start + per_file]))
    return lines, files


def read_vectors(run, files, required):
    data = {}
    for name in files:
        part = read(run.path(name))
        if "time" in data and not np.array_equal(part["time"], data["time"]):
            raise MeasureError(f"{name}: another time axis than its companions")
        data |= part
    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise MeasureError(f"missing vectors {', '.join(missing)}")
    return data


# trip points of the 31 slices at once

def warmup_step(slice_number):
    """Half the input swing between the two warm-up conversions of a slice.

    The search moves t mostly at 10 mV and near the trip point, so the warm-up conversions
    swing each slice across its tap by its own amount, from 0.7 to 20 mV over the slices of
    each kind, and the second one adds a decision at that overdrive to the fit.
    """
    first, count = (1, 15) if slice_number <= 15 else (16, 16)
    return 0.7e-3 * (SEARCH_V / 0.7e-3) ** ((slice_number - first) / (count - 1))


def slices_circuit(run, bypass, shared):
    """The 31 slices, clock, references and top segment of the trip searches.

    Each slice is the cell that the array places there. With shared False each slice's vin
    sampler has its own source. With shared True every slice reads one vin net behind 1 kohm
    with the converter's wiring estimate, as in the converter. Both place the same devices in
    the same order, so a seed draws the same mismatch for every device in either circuit.
    """
    lsb, vrefl = run.lsb, run.vrefl
    lines = [
        f".include {run.header}",
        f".include {run.netlist}",
    ]
    if bypass:
        lines.append(".option bypass=1")
    lines += REFERENCES + CLOCK
    lines += ["xclock clk 0 track track_b clk_n clk_p vdd 0 risa_clock", ""]

    if shared:
        lines.append("* one input for every slice, which the loop below sets between conversions")
        lines += ["vin vin_src 0 dc {(vrefh+vrefl)/2}", "rin vin_src vin 1k"]
        lines += [re.sub(r"\bvss\b", "0", line) for line in converter_lines(r"^cw_vin\s")]
        inputs = {k: "vin" for k in trips.SLICES}
    else:
        # Each slice's vin sampler has its own source, which the loop below sets between
        # conversions. In the converter the 31 samplers share vin, its 1 kohm and its wiring, so
        # each source here is one slice's share of that net: 31 kohm and a 31st of the wiring.
        # Its sampler then settles and takes back its switch-off charge as on the shared net.
        # Behind 1 kohm alone the trip points sat 2 mV above the shared net's at slice 31
        # (fast_hot, three seeds).
        wiring = converter_lines(r"^cw_vin\s")[0].split()[3]
        lines.append("* each slice's share of the converter's vin source and wiring")
        for k in trips.SLICES:
            lines += [f"vin{k} vin{k}_src 0 dc {vrefl + k * lsb + warmup_step(k):.6f}",
                      f"rin{k} vin{k}_src vin{k} {len(trips.SLICES)}k",
                      f"cw_vin{k} vin{k} 0 {{{spice_value(wiring)}/{len(trips.SLICES)}}}"]
        inputs = {k: f"vin{k}" for k in trips.SLICES}

    for k in trips.SLICES:
        words = converter_lines(rf"^xs{k}\s", ARRAY)[0].split()
        if words[1] != "vin":
            raise MeasureError(f"slice {k} of the array does not read vin as its first port")
        lines.append(" ".join([words[0], inputs[k], *words[2:]]))
    lines += converter_lines(r"^xtop\s", ARRAY)
    # the power-down switch above the top segment, held on
    switch = converter_lines(r"^xpd_switch\s", ARRAY)[0].split()
    if switch[2] != "pd":
        raise MeasureError("the array's power-down switch does not have pd as its gate")
    lines.append(" ".join([*switch[:2], "0", *switch[3:]]))
    lines += [re.sub(r"\bvss\b", "0", line) for line in converter_lines(r"^cw_(track|track_b|clk_n|clk_p|clocks)\s")]
    # the array's ground is the bench's
    return [re.sub(r"\bvss\b", "0", line) if re.match(r"(?i)x(s\d+|top)\s", line) else line for line in lines]


def trip_deck(run, name, bypass, max_step, extracted):
    lsb, vrefl = run.lsb, run.vrefl
    lines = ["* risa trip points and decision times of the 31 slices, each on its own input"]
    lines += slices_circuit(run, bypass, shared=False)

    vectors = trips.required(extracted)
    lines.append(".save " + " ".join(vectors))

    control = [
        ".control",
        f"let warm = {WARMUP}",
        f"let total = {WARMUP + STEPS}",
        "let n = 1",
        "while n le total",
        "  let when = n * 1u + 0.6u",
        "  stop when time = $&when",
        "  let n = n + 1",
        "end",
        "let tstop = total * 1u + 0.7u",
        f"tran 5n $&tstop 0 {max_step}",
        "let lo = vector(31)",
        "let hi = vector(31)",
        "let n = 1",
        "while n le total",
        "  let last = length(time) - 1",
        "  let half = v(vdd)[last] / 2",
        "  if n eq 1",
    ]
    for k in trips.SLICES:
        control.append(f"    alter vin{k} dc = {vrefl + k * lsb - warmup_step(k):.6f}")
    control += [
        "  end",
        "  if n eq warm",
    ]
    for k in trips.SLICES:
        tap = trips.tap_name(k)
        control += [f"    let lo[{k - 1}] = {tap}[last] - {SEARCH_V}", f"    let hi[{k - 1}] = {tap}[last] + {SEARCH_V}"]
    control += ["  end", "  if n gt warm"]
    for k in trips.SLICES:
        control += [
            f"    let mid = (lo[{k - 1}] + hi[{k - 1}]) / 2",
            f"    if {trips.bit_name(k)}[last] gt half",
            f"      let hi[{k - 1}] = mid",
            "    else",
            f"      let lo[{k - 1}] = mid",
            "    end",
        ]
    control += ["  end", "  if n ge warm", "    if n lt total"]
    for k in trips.SLICES:
        control += [f"      let next = (lo[{k - 1}] + hi[{k - 1}]) / 2", f"      alter vin{k} dc = $&next"]
    control += ["    end", "  end", "  if n lt total", "    resume", "  end", "  let n = n + 1", "end"]
    written, files = write_vectors(name, vectors)
    control += written + [".endc", ".end", ""]
    return "\n".join(lines + control), files


def trip_block(run, bypass=True, max_step="10n"):
    with open(run.netlist) as handle:
        extracted = extracted_slices(handle.read())
    name = "trips_bypass" if bypass else "trips"
    deck, files = trip_deck(run, name, bypass, max_step, extracted)
    run.simulate(name, deck)
    data = read_vectors(run, files, trips.required(extracted))
    vdd, edges = sampling_edges(data)
    if edges.size != WARMUP + STEPS:
        raise MeasureError(f"trip search: {edges.size} sampling edges, {WARMUP + STEPS} expected")
    found = trips.trip_points(data, vdd, edges, WARMUP)
    missing = [k for k, (trip, _) in found.items() if trip is None]
    if missing:
        raise MeasureError(f"the search did not bracket the trip point of slices {missing}")
    trip = {k: value for k, (value, _) in found.items()}
    taps = {k: tap for k, (_, tap) in found.items()}
    decisions = trips.decision_samples(data, vdd, edges, trip)
    fits = {}
    for kind, members in (("p", trips.PMOS_SLICES), ("n", range(16, 32))):
        chosen = [sample for sample in decisions if sample[0] in members]
        fits[kind] = trips.fit_decision(chosen, vdd, 2 * RESOLUTION_V)
    probes = trips.integration_probes(extracted)
    integration = {kind: trips.integration_time(data, vdd, edges[WARMUP:], kind, probes) for kind in ("p", "n")}
    return {"trip": trip, "tap": taps, "fits": fits, "integration_s": integration}


# trip points of a few slices in turn on the converter's shared input

def search_start(total, max_step, count):
    """Control lines that stop the run 600 ns after each of total sampling edges and set up a bracket a slice."""
    return [
        ".control",
        "let n = 1",
        f"while n le {total}",
        "  let when = n * 1u + 0.6u",
        "  stop when time = $&when",
        "  let n = n + 1",
        "end",
        f"let tstop = {total} * 1u + 0.7u",
        f"tran 5n $&tstop 0 {max_step}",
        f"let lo = vector({count})",
        f"let hi = vector({count})",
    ]


def shared_deck(run, order, steps, max_step, expected, half_width):
    """Successive approximation of each slice of order in turn, on one vin for all 31 slices.

    Each slice's bracket is its tap plus expected[k] (volts), half_width either side.
    """
    lines = ["* risa trip points of a few slices in turn, every slice on one shared input"]
    lines += slices_circuit(run, bypass=True, shared=True)
    vectors = ["v(clk)", "v(vdd)", "v(vin_src)", "v(track)", "v(track_b)"] + [
        name for k in order for name in (trips.tap_name(k), trips.bit_name(k))]
    lines.append(".save " + " ".join(vectors))

    total = WARMUP + steps * len(order)
    control = search_start(total, max_step, len(order))
    # The loop is written out a conversion at a time, which keeps the control language to
    # comparisons and assignments.
    for n in range(1, total + 1):
        control += ["let last = length(time) - 1", "let half = v(vdd)[last] / 2"]
        if n == WARMUP:
            for index, k in enumerate(order):
                tap = trips.tap_name(k)
                low, high = expected[k] - half_width, expected[k] + half_width
                control += [f"let lo[{index}] = {tap}[last] + {low:.7f}", f"let hi[{index}] = {tap}[last] + {high:.7f}"]
        if n > WARMUP:
            index = (n - WARMUP - 1) // steps
            control += [
                f"let mid = (lo[{index}] + hi[{index}]) / 2",
                f"if {trips.bit_name(order[index])}[last] gt half",
                f"  let hi[{index}] = mid",
                "else",
                f"  let lo[{index}] = mid",
                "end",
            ]
        if WARMUP <= n < total:
            index = (n - WARMUP) // steps
            control += [f"let next = (lo[{index}] + hi[{index}]) / 2", "alter vin dc = $&next"]
        if n < total:
            control.append("resume")
    written, files = write_vectors("shared", vectors)
    control += written + [".endc", ".end", ""]
    return "\n".join(lines + control), files, vectors


def shared_block(run, order, expected, half_width, steps, max_step="10n"):
    """Trip point and tap, in volts, of each slice of order, searched on the shared input.

    Each slice's trip point comes from its own conversions alone, so a trip point outside its
    bracket is an error, never a point between its decisions and another slice's.
    """
    deck, files, vectors = shared_deck(run, order, steps, max_step, expected, half_width)
    run.simulate("shared", deck)
    data = read_vectors(run, files, vectors)
    vdd, edges = sampling_edges(data)
    total = WARMUP + steps * len(order)
    if edges.size != total:
        raise MeasureError(f"shared search: {edges.size} sampling edges, {total} expected")
    time = data["time"]
    judged = edges[WARMUP:]
    vin = sample(time, data["v(vin_src)"], judged)
    found = {}
    for index, k in enumerate(order):
        own = slice(index * steps, (index + 1) * steps)
        bits = logic_levels(sample(time, data[trips.bit_name(k)], judged[own] + trips.READ_AFTER), vdd)
        trip = trip_point(vin[own], bits)
        if trip is None:
            raise MeasureError(f"the shared search did not find the trip point of slice {k} within "
                               f"{half_width * 1e3:g} mV of its bracket's centre")
        tap = float(np.median(sample(time, data[trips.tap_name(k)], edges - trips.TAP_BEFORE)))
        found[k] = (trip, tap)
    return found


# settling of the shared input onto the hold nodes, and the aperture

def settling_deck(run, low, high):
    lines = [
        "* risa hold-node settling after an input step at the start of a track phase",
        f".include {run.header}",
        f".include {run.netlist}",
        f".include {FIXTURE}",
        *REFERENCES,
        "* A short run: one hold phase from 0.1 us, then the step at the start of the track phase",
        "* at 0.6 us, and the sampling edge at 1.1 us for the aperture.",
        "vclk clk_src 0 pulse(0 {vdd} 0.0995u 1n 1n 499n 1u)",
        "rclk clk_src clk 50",
        f"vin vin_src 0 pwl(0 {low:.6f} 0.5995u {low:.6f} 0.6005u {high:.6f})",
        "rin vin_src vin 1k",
        "xfixture vin clk vrefl vrefh onehot13 onehot14 onehot15 onehot16 onehot17 vdd 0 midscale_fixture",
    ]
    vectors = ["v(clk)", "v(vdd)", "v(vin_src)", "v(xfixture.track)", "v(xfixture.track_b)"] + [
        f"v(xfixture.xdut.xs{k}_vin_s)" for k in trips.CORE]
    lines.append(".save " + " ".join(vectors))
    written, files = write_vectors("settling", vectors)
    lines += [".control", "tran 0.05n 1.15u 0 2n"] + written + [".endc", ".end", ""]
    return "\n".join(lines), files, vectors


def settling_fit(time, hold, start, stop):
    """Time constant of the hold node's last approach to its settled value.

    The error against the value at stop is fitted as an exponential from the last time it
    exceeds half the step to where it falls below 2% of it. At the start of a track phase the
    shared vin net first shares charge between hold nodes that start from different levels,
    some of them kicked by their comparator's evaluation, so the error need not fall steadily
    before that.
    """
    window = (time >= start) & (time <= stop)
    t, v = time[window], hold[window]
    final = v[-1]
    if v[0] == final:
        raise MeasureError("the hold node did not move")
    error = (v - final) / (v[0] - final)
    high = np.nonzero(np.abs(error) >= 0.5)[0]
    first = high[-1] + 1
    low = np.nonzero(np.abs(error[first:]) <= 0.02)[0]
    last = first + low[0] if low.size else error.size
    if last - first < 5 or np.any(error[first:last] <= 0):
        raise MeasureError("the hold node does not settle steadily to the input")
    slope, _ = np.polyfit(t[first:last], np.log(error[first:last]), 1)
    if slope >= 0:
        raise MeasureError("the hold node does not settle towards the input")
    return -1.0 / slope


def settling_block(run):
    low, high = run.vrefl + 4 * run.lsb, run.vrefh - 4 * run.lsb
    deck, files, vectors = settling_deck(run, low, high)
    run.simulate("settling", deck)
    data = read_vectors(run, files, vectors)
    vdd, edges = sampling_edges(data)
    time = data["time"]
    if edges.size != 2:
        raise MeasureError(f"settling run: {edges.size} sampling edges, 2 expected")
    falling = crossings(time, data["v(clk)"], vdd / 2, -1)
    start = falling[(falling > edges[0]) & (falling < edges[1])]
    if start.size != 1:
        raise MeasureError("settling run: no falling clk edge between the two sampling edges")
    # the fit ends before the switch-off kick of the next sampling edge
    taus = {k: settling_fit(time, data[f"v(xfixture.xdut.xs{k}_vin_s)"], start[0], edges[1] - 10e-9)
            for k in trips.CORE}
    renamed = {"v(track)": data["v(xfixture.track)"], "v(track_b)": data["v(xfixture.track_b)"], "time": time}
    apertures = trips.sampling_instants(renamed, vdd, edges) - edges
    return {"tau_s": float(np.mean(list(taus.values()))), "taus": taus, "aperture_s": float(np.max(apertures))}


# noise estimate

def pair_lines(netlist_text, comparator):
    """The tail and input-pair devices of a comparator, as its schematic has them."""
    body = subcircuit(netlist_text, comparator)
    found = [line.strip() for line in body.split("\n") if re.match(r"(?i)x(tail|inp|inm)\s", line)]
    if len(found) != 3:
        raise MeasureError(f"{comparator}: tail and pair devices not found")
    return found


def noise_deck(run, integration_s):
    with open(run.netlist) as handle:
        netlist_text = handle.read()
    tap_p, tap_n = run.vrefl + 15 * run.lsb, run.vrefl + 16 * run.lsb
    lines = [
        "* risa noise estimate: hold-node kT/C and the comparator pairs while they integrate",
        f".include {run.header}",
        f".include {run.netlist}",
        "* ngspice's noise analysis does not run with the KLU solver of the sign-off options",
        ".option sparse",
        "vsupply vdd 0 {vdd}",
        "vtrack track 0 {vdd}",
        "vtrack_b track_b 0 0",
        "vclk_high clk_high 0 {vdd}",
        "",
        "* one sampler in track onto a comparator gate in reset, as at the sampling instant",
        f"vhold_p in_p 0 dc {tap_p:.6f} ac 1",
        "xsample_p in_p hold_p track track_b vdd 0 risa_sampler",
        f"vother_p other_p 0 {tap_p:.6f}",
        "xcomparator_p hold_p other_p clk_high outp_p outm_p vdd 0 risa_comparator_p",
        f"vhold_n in_n 0 dc {tap_n:.6f} ac 1",
        "xsample_n in_n hold_n track track_b vdd 0 risa_sampler",
        f"vother_n other_n 0 {tap_n:.6f}",
        "xcomparator_n hold_n other_n 0 outp_n outm_n vdd 0 risa_comparator_n",
        "",
        "* input pairs with their tails on and the drains at their reset rail, as evaluation starts",
        "* The drains reach their bias through large inductors, which leave them free at the",
        "* frequencies that the noise is integrated over.",
    ]
    for kind, comparator, tap, clock, rail in (("p", "risa_comparator_p", tap_p, "0", "0"),
                                               ("n", "risa_comparator_n", tap_n, "clk_high", "vdd")):
        lines.append(f".subckt pair_{kind} plus minus clk dp dm vdd vss")
        lines += pair_lines(netlist_text, comparator)
        lines.append(".ends")
        lines += [
            f"vplus_{kind} plus_{kind} 0 dc {tap:.6f} ac 1",
            f"vminus_{kind} minus_{kind} 0 {tap:.6f}",
            f"xpair_{kind} plus_{kind} minus_{kind} {clock} dp_{kind} dm_{kind} vdd 0 pair_{kind}",
            f"lbias_dp_{kind} dp_{kind} {rail} 1e6",
            f"lbias_dm_{kind} dm_{kind} {rail} 1e6",
        ]
    # A pair that integrates white noise onto its drains for a time T has an equivalent noise
    # bandwidth of 1/(2T), and T ends where the latch takes over. The sweep starts at 1 kHz,
    # since slower drift over a 4 ms record acts as offset.
    bandwidth = {kind: 1.0 / (2.0 * integration_s[kind]) for kind in ("p", "n")}
    lines += [
        ".control",
        "noise v(hold_p) vhold_p dec 20 1 1e12",
        "let ktc_p_total = onoise_total",
        "print ktc_p_total",
        "noise v(hold_n) vhold_n dec 20 1 1e12",
        "let ktc_n_total = onoise_total",
        "print ktc_n_total",
        f"noise v(dp_p, dm_p) vplus_p dec 20 1k {bandwidth['p']:.6e}",
        "let pair_p_total = inoise_total",
        "print pair_p_total",
        f"noise v(dp_n, dm_n) vplus_n dec 20 1k {bandwidth['n']:.6e}",
        "let pair_n_total = inoise_total",
        "print pair_n_total",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), bandwidth


def printed(text, name):
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"noise run: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"noise run: {name} = {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"noise run: {name} = {found[0]}")
    return value


def noise_block(run, integration_s):
    deck, bandwidth = noise_deck(run, integration_s)
    text = run.simulate("noise", deck)
    result = {"bandwidth_hz": bandwidth}
    for kind in ("p", "n"):
        hold = printed(text, f"ktc_{kind}_total")
        pair = printed(text, f"pair_{kind}_total")
        result[f"ktc_{kind}_v"] = hold
        result[f"pair_{kind}_v"] = pair
        # both gates are sampled, each with its own kT/C
        result[f"total_{kind}_v"] = math.sqrt(2 * hold ** 2 + pair ** 2)
    # the model has one noise figure for both kinds of slice
    result["noise_v"] = max(result["total_p_v"], result["total_n_v"])
    return result
