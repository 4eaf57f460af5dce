"""Write the layout-versus-schematic netlist of a drawn block: one flat subcircuit, no wire-load estimates.

The simulated schematics in cells/ carry estimated wire loads (elements named cw_*), which are
no devices and must not be matched against a layout. This script flattens a block from its
cells/ files into one subcircuit, drops those estimates, and names an inner net of instance x1
as x1_net, which is how the extraction names it. Being flat, the output defines no child cell
that could stand beside the simulated one in a deck.

    python3 layout/lvs_netlist.py risa_midscale            writes build/lvs/risa_midscale.spice
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ESTIMATE_PREFIX = "cw_"


def logical_lines(path):
    """The file's lines with continuations joined, and comments and inline $ comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line")
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    return lines


def read_cell(name, folder):
    """Ports and element lines of subcircuit NAME from folder/NAME.spice."""
    path = os.path.join(folder, f"{name}.spice")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise ValueError(f"{path}: unexpected {words[0]} inside {name}")
            body.append(words)
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    return ports, body


def flatten(name, folder, mapping, prefix, out):
    """Append the devices of cell NAME to out, with its ports mapped and inner nets prefixed."""
    ports, body = read_cell(name, folder)

    def net(node):
        if node in mapping:
            return mapping[node]
        return prefix + node if prefix else node

    for words in body:
        element = words[0]
        if element.lower().startswith(ESTIMATE_PREFIX):
            continue
        if element[0].lower() != "x":
            raise ValueError(f"{name}: element {element} is neither a kit device nor an estimate")
        fields = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        nodes, model = fields[:-1], fields[-1]
        child = os.path.join(folder, f"{model}.spice")
        if os.path.isfile(child):
            child_ports, _ = read_cell(model, folder)
            if len(child_ports) != len(nodes):
                raise ValueError(f"{name}: {element} gives {len(nodes)} nodes to {model}, "
                                 f"which has {len(child_ports)} ports")
            child_map = {port: net(node) for port, node in zip(child_ports, nodes)}
            flatten(model, folder, child_map, f"{prefix}{element}_", out)
        else:
            out.append(" ".join([prefix + element] + [net(node) for node in nodes] + [model] + params))
    return ports


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "lvs"))
    args = parser.parse_args()

    try:
        ports, _ = read_cell(args.cell, args.cells)
        devices = []
        flatten(args.cell, args.cells, {port: port for port in ports}, "", devices)
    except ValueError as error:
        print(f"lvs_netlist: {error}", file=sys.stderr)
        sys.exit(1)

    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, f"{args.cell}.spice")
    with open(path, "w") as handle:
        handle.write(f"* {args.cell}, flattened from cells/ by layout/lvs_netlist.py, "
                     "without wire-load estimates\n")
        handle.write(f".subckt {args.cell} {' '.join(ports)}\n")
        handle.writelines(line + "\n" for line in devices)
        handle.write(f".ends {args.cell}\n")
    print(f"lvs_netlist: {path} has {len(devices)} devices")


if __name__ == "__main__":
    main()
