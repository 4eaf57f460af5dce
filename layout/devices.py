"""SKY130 devices for the risa layout: Magic's generators draw them, klayout.db places and wires them."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout" / "devices"
CHECK = ROOT / "build" / "layout" / "check"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
LAYER_MAP = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.map"

DBU = 0.001


# layers
def read_layer_map(path=LAYER_MAP):
    """Drawing and label layers of the routing stack, from the kit's KLayout map."""
    drawing = {}
    labels = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            continue
        name, purposes, layer, datatype = words
        number = (int(layer), int(datatype))
        if name == "NAME" and "/LABEL" in purposes:
            labels[purposes.split("/")[0]] = number
        elif "NET" in purposes.split(",") or purposes.startswith("VIA"):
            drawing.setdefault(name, number)
    return drawing, labels


ROUTING, LABEL_LAYERS = read_layer_map()

# Front-end layers are not in the KLayout map, so we take them as Magic's GDS
# output of the sky130A technology writes them.
FRONT = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LAYERS = {**FRONT, **ROUTING}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut rules (um)
# Each cut is enclosed equally on all sides by the larger of the two enclosure
# rules, which is never illegal and keeps the helpers orientation-free.
CUTS = {
    # name: (lower layer, upper layer, size, spacing, lower enclosure, upper enclosure)
    "licon": ("poly", "li1", 0.17, 0.17, 0.08, 0.08),
    "mcon": ("li1", "met1", 0.17, 0.19, 0.0, 0.06),
    "via": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}
MIN_WIDTH = {"poly": 0.15, "li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"poly": 0.0, "li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
NPC_ENCLOSURE = 0.10


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def label_index(layout, name):
    layer, datatype = LABEL_LAYERS[name]
    return layout.layer(layer, datatype)


# device variants
GENERATORS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def number_text(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class Device:
    """One drawn device. For a MOSFET, w is one finger's width, as in Magic's generators."""

    kind: str
    w: float
    l: float
    nf: int = 1
    options: tuple = field(default=())

    @property
    def generator(self):
        if self.kind == "res_high_po":
            return f"sky130_fd_pr__res_high_po_{RESISTOR_WIDTHS[self.w]}"
        return GENERATORS[self.kind]

    @property
    def name(self):
        text = f"{self.kind}_w{number_text(self.w)}_l{number_text(self.l)}"
        if self.nf != 1:
            text += f"_nf{self.nf}"
        for key, value in self.options:
            text += f"_{key}{number_text(value)}"
        return text

    @property
    def is_mos(self):
        return "fet" in self.kind

    def parameters(self):
        words = [f"w {self.w:g}", f"l {self.l:g}"]
        if self.is_mos:
            words.append(f"nf {self.nf}")
        words += [f"{key} {value:g}" for key, value in self.options]
        return " ".join(words)


def device(kind, w, l, nf=1, **options):
    return Device(kind, w, l, nf, tuple(sorted(options.items())))


# sizes from the flattened schematics
def netlist_sizes(cell):
    """Model, w and l of every device of build/lvs/CELL.spice, by instance name."""
    netlist = ROOT / "build" / "lvs" / f"{cell}.spice"
    schematic = ROOT / "cells" / f"{cell}.spice"
    if not netlist.exists() or netlist.stat().st_mtime < schematic.stat().st_mtime:
        subprocess.run([sys.executable, str(ROOT / "layout" / "lvs_netlist.py"), cell], check=True)
    sizes = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        sizes[words[0].lower()] = (model.removeprefix("sky130_fd_pr__"), float(values["w"]), float(values["l"]))
    return sizes


def netlist_nodes(cell):
    """Nets of every device of build/lvs/CELL.spice in its terminal order, by instance name."""
    netlist = ROOT / "build" / "lvs" / f"{cell}.spice"
    schematic = ROOT / "cells" / f"{cell}.spice"
    if not netlist.exists() or netlist.stat().st_mtime < schematic.stat().st_mtime:
        subprocess.run([sys.executable, str(ROOT / "layout" / "lvs_netlist.py"), cell], check=True)
    nodes = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        fields = [word for word in words[1:] if "=" not in word]
        nodes[words[0].lower()] = fields[:-1]
    return nodes


# every size in risa_midscale, as one piece each
MIDSCALE = [
    device("nfet_01v8", 0.42, 0.15),
    device("nfet_01v8", 0.84, 0.15),
    device("nfet_01v8", 0.42, 1),
    device("nfet_01v8", 1, 0.5),
    device("nfet_01v8", 2, 0.5),
    device("nfet_01v8", 2, 1),
    device("nfet_01v8", 8, 1),
    device("pfet_01v8", 0.42, 0.15),
    device("pfet_01v8", 0.84, 0.15),
    device("nfet_01v8", 0.42, 0.18),
    device("nfet_01v8", 0.84, 0.18),
    device("pfet_01v8", 0.84, 0.18),
    device("pfet_01v8", 2, 0.5),
    device("pfet_01v8", 2, 1),
    device("nfet_01v8_lvt", 2, 0.15),
    device("pfet_01v8_lvt", 2, 0.35),
    device("pfet_01v8_lvt", 25, 2),
    device("res_high_po", 1.41, 21.5),
    device("res_high_po", 0.69, 5.3),
    device("cap_mim_m3_1", 10, 10),
]

# the latch pfets of risa_comparator_p_low
LOW_TAPS = [
    device("pfet_01v8_lvt", 4, 1),
]

# the power-down switch of risa_array
ARRAY = [
    device("pfet_01v8_lvt", 6, 0.35, 8),
]


# build step
def gds_path(variant):
    return BUILD / f"{variant.name}.gds"


def build(variants, force=False):
    """Draw the missing variants with Magic's generators, in one batch run."""
    missing = sorted({v for v in variants if force or not gds_path(v).exists()}, key=lambda v: v.name)
    if not missing:
        return
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = []
    for variant in missing:
        lines += [
            f"cellname create {variant.name}",
            f"load {variant.name}",
            "box 0 0 0 0",
            f"magic::gencell sky130::{variant.generator} {variant.name}_device {variant.parameters()}",
            f"save {variant.name}",
            f"gds write {variant.name}.gds",
        ]
    lines.append("quit -noprompt")
    script = BUILD / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")
    for variant in missing:
        gds_path(variant).unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name]
    result = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    (BUILD / "magic.log").write_text(result.stdout + result.stderr)
    absent = [v.name for v in missing if not gds_path(v).exists()]
    if result.returncode != 0 or absent:
        raise RuntimeError(f"magic failed to draw {absent or 'the devices'}, see {BUILD / 'magic.log'}")


# device masters
def master(layout, variant):
    """The device's flat cell in layout, read once from Magic's GDS."""
    cell = layout.cell(variant.name)
    if cell is not None:
        return cell
    path = gds_path(variant)
    if not path.exists():
        # a block drawn on a fresh machine gets its devices one at a time
        build([variant])
    source = db.Layout()
    source.read(str(path))
    top = source.cell(variant.name)
    top.flatten(True)
    # Magic's prBoundary is the guard ring's centre line; we keep it apart as the outline.
    boundary = source.find_layer(*LAYERS["boundary"])
    if boundary is not None:
        top.shapes(boundary).clear()
    cell = layout.create_cell(variant.name)
    cell.copy_shapes(top)
    return cell


class Pin(NamedTuple):
    layer: str
    box: db.DBox


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pieces(cell, name):
    return [polygon.bbox().to_dtype(DBU) for polygon in region(cell, name).merged().each()]


def touching(cell, name, other):
    """Shapes of one layer over another, as drawn, so that a ring comes as its sides."""
    drawn = region(cell, name)
    drawn.merged_semantics = False
    found = drawn.interacting(region(cell, other))
    return sorted((polygon.bbox().to_dtype(DBU) for polygon in found.each()),
                  key=lambda box: (box.bottom, box.left))


def outline(cell):
    """Guard ring centre lines, or the device's extent without implants when it has no ring."""
    box = db.DBox()
    for name in ["diff", "tap", "poly", "li1", "met1", "met3", "met4"]:
        for piece in pieces(cell, name):
            box += piece
    ring = touching(cell, "tap", "tap")
    if ring:
        width = min(min(piece.width(), piece.height()) for piece in ring)
        box = box.enlarged(-width / 2, -width / 2)
    return box


def terminals(cell, variant):
    """Terminal boxes in the master's own coordinates."""
    found = {}
    if variant.is_mos:
        diffusion = region(cell, "diff")
        strips = []
        pads = []
        for polygon in region(cell, "met1").merged().each():
            box = polygon.bbox().to_dtype(DBU)
            if diffusion.interacting(db.Region(polygon)).is_empty():
                pads.append(box)
            else:
                strips.append(box)
        strips.sort(key=lambda box: box.left)
        found["source"] = [Pin("met1", box) for box in strips[0::2]]
        found["drain"] = [Pin("met1", box) for box in strips[1::2]]
        found["gate"] = [Pin("met1", box) for box in sorted(pads, key=lambda box: (box.left, box.bottom))]
        found["body"] = [Pin("li1", box) for box in touching(cell, "li1", "tap")]
    elif variant.kind == "res_high_po":
        ends = sorted(pieces(cell, "met1"), key=lambda box: (box.bottom, box.left))
        half = len(ends) // 2
        found["end1"] = [Pin("met1", box) for box in ends[:half]]
        found["end2"] = [Pin("met1", box) for box in ends[half:]]
        found["body"] = [Pin("li1", box) for box in touching(cell, "li1", "tap")]
    else:
        plates = region(cell, "capm")
        found["top"] = [Pin("met4", polygon.bbox().to_dtype(DBU))
                        for polygon in region(cell, "met4").merged().interacting(plates).each()]
        found["bottom"] = [Pin("met3", box) for box in pieces(cell, "met3")]
        found["bottom"] += [Pin("met4", polygon.bbox().to_dtype(DBU))
                            for polygon in region(cell, "met4").merged().not_interacting(plates).each()]
    found["outline"] = [Pin("", outline(cell))]
    return found


# placement
ORIENTATIONS = {
    "r0": (0, False), "r90": (1, False), "r180": (2, False), "r270": (3, False),
    "m0": (0, True), "m45": (1, True), "m90": (2, True), "m135": (3, True),
}


def place(cell, variant, x, y, orientation="r0"):
    """Place a device with its outline's lower left corner at (x, y) um; return its terminals there.

    orientation is a KLayout rotation or mirror code (r0, r90, r180, r270, m0, m45, m90, m135).
    """
    layout = cell.layout()
    device_cell = master(layout, variant)
    rotation = db.DTrans(*ORIENTATIONS[orientation], 0, 0)
    local = terminals(device_cell, variant)
    turned = rotation * local["outline"][0].box
    transform = db.DTrans(x - turned.left, y - turned.bottom) * db.DTrans(rotation)
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DCplxTrans(transform)))
    return {name: [Pin(pin.layer, transform * pin.box) for pin in pins] for name, pins in local.items()}


def place_nfet(cell, w, l, x, y, orientation="r0", nf=1, lvt=False, **options):
    return place(cell, device("nfet_01v8_lvt" if lvt else "nfet_01v8", w, l, nf, **options), x, y, orientation)


def place_pfet(cell, w, l, x, y, orientation="r0", nf=1, lvt=False, **options):
    return place(cell, device("pfet_01v8_lvt" if lvt else "pfet_01v8", w, l, nf, **options), x, y, orientation)


def place_resistor(cell, w, l, x, y, orientation="r0", **options):
    return place(cell, device("res_high_po", w, l, **options), x, y, orientation)


def place_capacitor(cell, w, l, x, y, orientation="r0", **options):
    return place(cell, device("cap_mim_m3_1", w, l, **options), x, y, orientation)


# wiring
def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer_index(cell.layout(), layer)).insert(shape)
    return shape


def path(cell, layer, points, width=None):
    """A Manhattan wire through points, with square ends half its width past the end points."""
    width = width or MIN_WIDTH[layer]
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pad_size(layer, inner):
    """Side of a square pad on layer that covers inner and meets the layer's minimum area."""
    return max(inner, MIN_WIDTH[layer], math.sqrt(MIN_AREA[layer]))


GRID = 0.005


def snap(value):
    """Round a pad side up to two grid steps, so that a pad centred on the grid stays on it."""
    steps = math.ceil(value / (2 * GRID) - 1e-6)
    return round(steps * 2 * GRID, 3)


def cut_array(cell, cut, x, y, columns=1, rows=1):
    """Cuts of one kind centred on (x, y), with their enclosures on both layers; returns the upper pad."""
    lower, upper, size, spacing, lower_enclosure, upper_enclosure = CUTS[cut]
    pitch = size + spacing
    span_x = columns * size + (columns - 1) * spacing
    span_y = rows * size + (rows - 1) * spacing
    for column in range(columns):
        for row in range(rows):
            left = x - span_x / 2 + column * pitch
            bottom = y - span_y / 2 + row * pitch
            box(cell, cut, left, bottom, left + size, bottom + size)
    for layer, enclosure in [(lower, lower_enclosure), (upper, upper_enclosure)]:
        width = snap(max(span_x + 2 * enclosure, MIN_WIDTH[layer]))
        height = snap(max(span_y + 2 * enclosure, MIN_WIDTH[layer]))
        if width * height < MIN_AREA[layer]:
            side = snap(pad_size(layer, max(width, height)))
            width = height = side
        pad = box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    if cut == "licon":
        margin = NPC_ENCLOSURE
        box(cell, "npc", x - span_x / 2 - margin, y - span_y / 2 - margin,
            x + span_x / 2 + margin, y + span_y / 2 + margin)
    return pad


STACK = ["poly", "li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"poly": "licon", "li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Cuts from layer bottom up to layer top, centred on (x, y)."""
    low, high = sorted([STACK.index(bottom), STACK.index(top)])
    for layer in STACK[low:high]:
        cut_array(cell, CUT_ABOVE[layer], x, y, columns, rows)


def label(cell, layer, text, x, y):
    """A port label on a metal's label datatype; it must sit on that metal."""
    cell.shapes(label_index(cell.layout(), layer)).insert(db.DText(text, db.DTrans(x, y)))


def label_pin(cell, pin, text):
    label(cell, pin.layer, text, pin.box.center().x, pin.box.center().y)


def extend_pad(cell, pin, direction):
    """Grow a lone pad away from its device (left, right, down, up) to its layer's minimum area."""
    pad = pin.box
    if direction in ("left", "right"):
        length = snap(MIN_AREA[pin.layer] / pad.height() + GRID) - pad.width()
        left = pad.left - length if direction == "left" else pad.left
        grown = db.DBox(left, pad.bottom, left + pad.width() + length, pad.top)
    else:
        length = snap(MIN_AREA[pin.layer] / pad.width() + GRID) - pad.height()
        bottom = pad.bottom - length if direction == "down" else pad.bottom
        grown = db.DBox(pad.left, bottom, pad.right, bottom + pad.height() + length)
    cell.shapes(layer_index(cell.layout(), pin.layer)).insert(grown)
    return Pin(pin.layer, grown)


def ring_side(pins, side):
    """One side (left, right, bottom, top) of a guard ring, from a device's body pins."""
    across = side in ("bottom", "top")
    sides = [pin for pin in pins["body"] if (pin.box.width() > pin.box.height()) == across]
    ordered = sorted(sides, key=lambda pin: pin.box.center().y if across else pin.box.center().x)
    return ordered[-1] if side in ("top", "right") else ordered[0]


def gate_strap(cell, pins, side="top"):
    """Join a MOSFET's gate pads on one side with a met1 bar as wide as its source and drain strips.

    A lone gate pad is under met1's minimum area, so every gate row gets this bar.
    """
    strips = [pin.box for pin in pins["source"] + pins["drain"]]
    middle = sum(box.center().y for box in strips) / len(strips)
    pads = [pin.box for pin in pins["gate"] if (pin.box.center().y > middle) == (side == "top")]
    if not pads:
        raise ValueError(f"no gate pads on the {side}")
    vertical = strips[0].height() > strips[0].width()
    if vertical:
        extent = (min(b.left for b in strips + pads), max(b.right for b in strips + pads))
        rows = (min(b.bottom for b in pads), max(b.top for b in pads))
        bar = box(cell, "met1", extent[0], rows[0], extent[1], rows[1])
    else:
        extent = (min(b.bottom for b in strips + pads), max(b.top for b in strips + pads))
        columns = (min(b.left for b in pads), max(b.right for b in pads))
        bar = box(cell, "met1", columns[0], extent[0], columns[1], extent[1])
    return Pin("met1", bar)


# a finger bar's centre this far inside the strips' lower or upper end
FINGER_BAR_INSET = 0.6


def join_fingers(cell, pins, terminal, side):
    """Join a MOSFET's source or drain strips on a met2 bar near their lower or upper end, two vias a strip."""
    strips = sorted((pin.box for pin in pins[terminal]), key=lambda strip: strip.left)
    end = strips[0].bottom + FINGER_BAR_INSET if side == "bottom" else strips[0].top - FINGER_BAR_INSET
    y = round(round(end / GRID) * GRID, 3)
    pads = [cut_array(cell, "via", strip.center().x, y, rows=2) for strip in strips]
    bar = box(cell, "met2", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    return Pin("met2", bar)


# one-device check cells
TERMINAL_NAMES = {
    "mos": ["drain", "gate", "source", "body"],
    "res_high_po": ["end1", "end2", "body"],
    "cap_mim_m3_1": ["top", "bottom"],
}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write_check(layout, cell, name):
    """Write a block drawn alone to build/layout/check/NAME.gds and print its size."""
    CHECK.mkdir(parents=True, exist_ok=True)
    target = CHECK / f"{name}.gds"
    layout.write(str(target))
    size = cell.dbbox()
    print(f"{name}: {size.width():.2f} x {size.height():.2f} um in {target}")


def check_name(variant):
    return f"check_{variant.name}"


def check_cell(variant):
    """The device alone in a top cell, gates strapped, fingers joined, every terminal labelled."""
    layout = new_layout()
    top = layout.create_cell(check_name(variant))
    pins = place(top, variant, 0, 0)
    if variant.is_mos:
        pins["gate"] = [gate_strap(top, pins, "top"), gate_strap(top, pins, "bottom")]
        if variant.nf > 1:
            pins["source"] = [join_fingers(top, pins, "source", "bottom")]
            pins["drain"] = [join_fingers(top, pins, "drain", "top")]
        names = TERMINAL_NAMES["mos"]
    else:
        names = TERMINAL_NAMES[variant.kind]
    for name in names:
        label_pin(top, pins[name][0], name)
    return layout


def write_checks(variants):
    CHECK.mkdir(parents=True, exist_ok=True)
    for variant in variants:
        check_cell(variant).write(str(CHECK / f"{check_name(variant)}.gds"))


def main():
    variants = MIDSCALE + LOW_TAPS + ARRAY
    build(variants, force="--force" in sys.argv)
    write_checks(variants)
    print(f"devices: {len(variants)} drawn in {BUILD}, check cells in {CHECK}")


if __name__ == "__main__":
    main()
