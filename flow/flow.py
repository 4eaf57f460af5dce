#!/usr/bin/env python3
"""Take risa_logic through the stock OpenROAD flow and print its routing and timing figures."""

import argparse
import collections
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DESIGN = "risa_logic"
NETLIST = REPO / "build" / "risa_logic.spice"
PLATFORM = "sky130hd"
INPUTS = [REPO / "rtl" / "risa_logic.sv", REPO / "flow" / "config.mk", REPO / "flow" / "risa_logic.sdc"]
TOOLS = ["make", "yosys", "openroad", "klayout"]

# the flow's figures and the metrics that it writes beside them agree to the report's rounding
AGREEMENT_NS = 0.006

DRC_LINES = [re.compile(r"\s*violation type: .+"), re.compile(r"\s*srcs: .*"),
             re.compile(r"\s*bbox = \( .+ \) - \( .+ \) on Layer \S+\s*")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def route_violations(log_text, drc_text):
    """Violations after detailed routing: the router's last count, which its DRC report must match."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed routing log has no count of violations")

    entries = 0
    lines = [line for line in drc_text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if not DRC_LINES[index % 3].fullmatch(line):
            raise FlowError(f"unparsed line in the routing DRC report: {line.strip()[:120]}")
        entries += index % 3 == 0
    if len(lines) % 3:
        raise FlowError("the routing DRC report ends inside an entry")
    if entries != int(counts[-1]):
        raise FlowError(f"the routing DRC report lists {entries} violations and the log {counts[-1]}")
    return entries


def sections(report_text):
    """{title: body} of a finish report, whose sections are headed by a rule, a title and a dashed line."""
    found = {}
    parts = re.split(r"(?m)^=+\n(.*)\n-+\n", report_text)
    for title, body in zip(parts[1::2], parts[2::2]):
        found[title.strip()] = body
    return found


def one_number(pattern, text, what):
    values = re.findall(pattern, text)
    if len(values) != 1:
        raise FlowError(f"{what}: expected one value, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite")
    return value


def slacks(report_text):
    """Worst setup and hold slack of the finish report, over every corner that the flow loaded (ns)."""
    found = sections(report_text)
    for title in ("finish report_worst_slack", "finish report_checks -path_delay min"):
        if title not in found:
            raise FlowError(f"the finish report has no section '{title}'")
    setup = one_number(rf"(?m)^worst slack max ({NUMBER})\s*$", found["finish report_worst_slack"],
                       "worst setup slack")
    # one path for each path group
    holds = [float(value) for value in re.findall(rf"(?m)^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$",
                                                  found["finish report_checks -path_delay min"])]
    if not holds or not all(map(math.isfinite, holds)):
        raise FlowError("the finish report has no finite hold slack")
    return setup, min(holds)


def check_metrics(metrics, violations, setup, hold):
    """The metrics files hold the same figures, so no section was misread."""
    wanted = {"detailedroute__route__drc_errors": (violations, 0),
              "finish__timing__setup__ws": (setup, AGREEMENT_NS),
              "finish__timing__hold__ws": (hold, AGREEMENT_NS)}
    for key, (value, tolerance) in wanted.items():
        if key not in metrics:
            raise FlowError(f"the flow's metrics have no {key}")
        try:
            metric = float(metrics[key])
        except (TypeError, ValueError):
            raise FlowError(f"the metric {key} is not a number: {metrics[key]!r}") from None
        if not abs(metric - value) <= tolerance:
            raise FlowError(f"the metric {key} is {metric}, and the report gives {value}")


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


def check_logs(logs):
    """No step reported an error, and the timer took every constraint."""
    steps = sorted(logs.glob("*.log"))
    if not steps:
        raise FlowError(f"{logs}: no step logs")
    for path in steps:
        for line in path.read_text(errors="replace").splitlines():
            if re.match(r"\[(ERROR|WARNING STA-)", line):
                raise FlowError(f"{path.name}: {line.strip()[:160]}")


def figures(reports, logs):
    check_logs(logs)
    violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
    setup, hold = slacks(read_text(reports / "6_finish.rpt"))
    metrics = read_metrics(logs / "5_2_route.json") | read_metrics(logs / "6_report.json")
    check_metrics(metrics, violations, setup, hold)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def load_converter():
    spec = importlib.util.spec_from_file_location("risa_synth_logic", Path(__file__).resolve().parent / "synth_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_counts(spice_text):
    """{cell: instances} in the risa_logic subckt of a converted netlist."""
    counts = collections.Counter()
    inside = False
    for line in spice_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == DESIGN
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower().startswith("x"):
            counts[words[-1]] += 1
    return counts


def compare_netlists(placed_text, simulated_text, simulated):
    """The converter must simulate exactly the gates and wiring that this run placed."""
    if placed_text == simulated_text:
        return
    placed, used = cell_counts(placed_text), cell_counts(simulated_text)
    differences = [f"{cell} {used[cell]} against {placed[cell]}" for cell in sorted(set(placed) | set(used))
                   if placed[cell] != used[cell]]
    detail = ", ".join(differences) if differences else "the same cells, wired differently"
    raise FlowError(f"{simulated} is not the netlist that this run placed ({detail}); rebuild it with make logic")


def check_netlist(run, simulated):
    if not simulated.is_file():
        raise FlowError(f"{simulated}: no such netlist, so the converter's logic cannot be compared")
    converter = load_converter()
    placed = run / f"{DESIGN}.spice"
    try:
        converter.write_spice(run / "results" / PLATFORM / DESIGN / "base" / "6_final.v", placed,
                              converter.SOURCE)
    except converter.SynthError as error:
        raise FlowError(str(error)) from None
    compare_netlists(placed.read_text(), simulated.read_text(), simulated)


def prepare(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow's scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")

    run = (folder / "orfs").resolve()
    if run.is_relative_to(flow_home.resolve()):
        raise FlowError(f"the run folder {run} lies inside FLOW_HOME")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for path in INPUTS:
        if not path.is_file():
            raise FlowError(f"{path}: no such file")
        shutil.copy(path, run / path.name)
    return flow_home, run


def run_flow(flow_home, run, cores):
    command = ["make", "-C", str(run), "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}", f"NUM_CORES={cores}", "finish"]
    log = run / "flow.log"
    # The flow's make runs on its own: a make above this script (make -j2 -k of `make signoff`)
    # would hand it its flags and job slots, and -k with -j broke the flow's ordering.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"the flow failed (make exit {done.returncode}), see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None,
                        help="folder of the run (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="the converter's netlist of the logic, which must be this run's final netlist")
    args = parser.parse_args()
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or REPO / "build" / "flow")

    try:
        flow_home, run = prepare(folder)
        run_flow(flow_home, run, args.cores)
        result = figures(run / "reports" / PLATFORM / DESIGN / "base", run / "logs" / PLATFORM / DESIGN / "base")
        check_netlist(run, args.netlist.resolve())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
