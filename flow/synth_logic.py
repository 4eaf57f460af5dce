#!/usr/bin/env python3
"""Take rtl/risa_logic.sv through the stock flow and write its final netlist as a SPICE subckt."""

import argparse
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TOP = "risa_logic"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
SOURCE = "the stock flow's final netlist of rtl/risa_logic.sv"
PORTS = ["clk", "rst_n", "pd", "code0", "code1", "code2", "code3", "code4",
         "d0", "d1", "d2", "d3", "d4", "valid", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TRANSISTOR = re.compile(r"sky130_fd_pr__\w*fet\w*")

# Junction estimate for transistors that the kit writes without one (um)
DIFFUSION = 0.29

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SynthError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise SynthError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def load_flow():
    spec = importlib.util.spec_from_file_location("risa_flow", Path(__file__).resolve().parent / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_netlist(verilog, liberty, json_path, log_path):
    """Read a gate-level netlist of kit cells with Yosys, which takes the cells' pin directions from the library."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not on PATH")

    # Only reading: nothing here may change the cells or their wiring.
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {TOP}",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
    ])
    with open(log_path, "w") as log:
        result = subprocess.run([yosys, "-p", script], stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SynthError(f"yosys failed (exit {result.returncode}), see {log_path}")


def read_kit(kit_path):
    """Return {cell: (port list, body lines)} for every subckt in the kit file."""
    cells = {}
    name = None
    for line in kit_path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            cells[name][1].append(line)
    return cells


def add_junctions(line):
    """Add as, ad, ps, pd to a kit transistor line that has none."""
    words = line.split()
    if len(words) < 6 or not TRANSISTOR.fullmatch(words[5]):
        return line
    params = {word.split("=", 1)[0].lower() for word in words if "=" in word}
    if params & {"as", "ad", "ps", "pd"}:
        return line
    width_word = [word for word in words if word.lower().startswith("w=")]
    if not width_word:
        raise SynthError(f"transistor without a width: {line}")

    # The kit writes w=420000u for 0.42 in the model scale of 1e-6, so the
    # areas and perimeters below are in the same scaled units (um2 and um).
    width = spice_number(width_word[0].split("=", 1)[1])
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    junctions = (f"as={area * 1e6:.6g}u ad={area * 1e6:.6g}u "
                 f"ps={perimeter * 1e6:.6g}u pd={perimeter * 1e6:.6g}u")
    return f"{line} {junctions}"


def net_names(module):
    """Name every bit: port bits after the subckt ports, others after Yosys wires."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise SynthError(f"port {port} bit {index} is tied to '{bit}'")
            name = port if len(bits) == 1 else f"{port}{index}"
            if bit in names:
                raise SynthError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    for wire, info in sorted(module["netnames"].items(),
                             key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                names[bit] = f"net{bit}"
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", wire).strip("_") or "net"
            # the flow names wires _05_, and a node name of digits alone could read as ground
            if base[0].isdigit():
                base = f"net_{base}"
            names[bit] = f"{base}_{index}" if len(bits) > 1 else base

    used = set()
    for bit in sorted(names):
        name = names[bit]
        if name in used and name not in PORTS:
            name = f"{name}_n{bit}"
            names[bit] = name
        used.add(name)
    return names


def convert(json_path, kit_path, output, source):
    design = json.loads(json_path.read_text())
    if TOP not in design["modules"]:
        raise SynthError(f"module {TOP} missing from {json_path}")
    module = design["modules"][TOP]
    names = net_names(module)

    missing = [port for port in PORTS if port not in names.values()
               and port not in ("vdd", "vss")]
    if missing:
        raise SynthError(f"ports missing from the netlist: {', '.join(missing)}")

    kit = read_kit(kit_path)
    instances = []
    used_cells = []
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if not cell_type.startswith("sky130_fd_sc_hd__"):
            raise SynthError(f"unmapped cell {cell_name} of type {cell_type}")
        if cell_type not in kit:
            raise SynthError(f"cell {cell_type} not found in {kit_path}")
        pins, _ = kit[cell_type]

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell["port_directions"].get(pin) == "output" or pin in ("HI", "LO"):
                    nodes.append(f"open_{len(instances)}_{pin.lower()}")
                    continue
                raise SynthError(f"pin {pin} of {cell_name} ({cell_type}) is not connected")
            if len(bits) != 1 or isinstance(bits[0], str):
                raise SynthError(f"pin {pin} of {cell_name} ({cell_type}) is tied to "
                                 f"{bits}, a constant that no tie cell drives")
            nodes.append(names[bits[0]])

        extra = set(cell["connections"]) - set(pins)
        if extra:
            raise SynthError(f"{cell_type} in the kit has no pin {', '.join(sorted(extra))}")
        instances.append(f"x{len(instances)} {' '.join(nodes)} {cell_type}")
        if cell_type not in used_cells:
            used_cells.append(cell_type)

    lines = [
        f"* {TOP}: generated by flow/synth_logic.py from {source}; must not be edited",
        "",
        f".subckt {TOP} {' '.join(PORTS)}",
        *instances,
        f".ends {TOP}",
    ]
    for cell_type in sorted(used_cells):
        pins, body = kit[cell_type]
        lines += ["", f".subckt {cell_type} {' '.join(pins)}",
                  *(add_junctions(line) for line in body), ".ends"]

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return len(instances), used_cells


def final_netlist(work, cores):
    """Run the stock flow on rtl/risa_logic.sv in work and return its final netlist."""
    flow = load_flow()
    try:
        flow_home, run = flow.prepare(work)
        flow.run_flow(flow_home, run, cores)
    except flow.FlowError as error:
        raise SynthError(str(error)) from None
    verilog = run / "results" / flow.PLATFORM / TOP / "base" / "6_final.v"
    if not verilog.is_file():
        raise SynthError(f"{verilog}: the flow wrote no final netlist")
    return verilog


def write_spice(verilog, output, source):
    """Convert a final netlist of kit cells to the SPICE subckt that the converter includes."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / LIBERTY
    kit_spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (verilog, liberty, kit_spice):
        if not path.is_file():
            raise SynthError(f"{path} not found")
    json_path = output.with_suffix(".json")
    log_path = output.with_suffix(".yosys.log")
    output.parent.mkdir(parents=True, exist_ok=True)
    read_netlist(verilog.resolve(), liberty, json_path, log_path)
    return convert(json_path, kit_spice, output, source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=REPO / "build" / "risa_logic.spice")
    parser.add_argument("--work", type=Path, default=REPO / "build" / "logic_flow",
                        help="folder of the flow run")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    output = args.output.resolve()

    try:
        if output.exists():
            output.unlink()
        verilog = final_netlist(args.work.resolve(), args.cores)
        count, cells = write_spice(verilog, output, SOURCE)
    except (SynthError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"synth_logic: {error}", file=sys.stderr)
        return 1

    print(f"synth_logic: {output} has {count} cells ({', '.join(cells)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
