from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"
OUT = ROOT / "build" / "layout"

# SKY130 LAYERS (layer, datatype)
LAYER = {
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]

# CUTS (cut layer, cut size, pad on the lower metal, pad on the upper metal)
# Each pad encloses its cut on every side by the larger of the kit's two enclosure rules, and is large enough
# for the upper metal's minimum area.
CUT = {
    ("li", "met1"): ("mcon", 0.17, 0.33, 0.29),
    ("met1", "met2"): ("via", 0.15, 0.32, 0.32),
    ("met2", "met3"): ("via2", 0.20, 0.37, 0.50),
    ("met3", "met4"): ("via3", 0.20, 0.50, 0.50),
    ("met4", "met5"): ("via4", 0.80, 1.18, 1.65),
}

# MINIMUM WIDTH AND SPACING (um)
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_devices(cell):
    """Each line of layout/CELL.devices: device cell name, generator, settings and the instance names in its comment."""
    lines = []
    for line in (ROOT / "layout" / f"{cell}.devices").read_text().splitlines():
        body, _, note = line.partition("#")
        words = body.split()
        if words:
            lines.append((words[0], words[1], dict(zip(words[2::2], words[3::2])), note.split()))
    return lines


def read_netlist(cell):
    """Ports of the subcircuit in cells/CELL.spice, and each instance's name, terminal nets, model and sizes, in
    netlist order."""
    ports, instances, inside = None, [], False
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.partition(";")[0].split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("x"):
            model = next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            sizes = dict(word.split("=") for word in words[model + 1:] if "=" in word)
            instances.append((words[0], words[1:model], words[model], sizes))
    if ports is None:
        raise ValueError(f"cells/{cell}.spice has no subcircuit {cell}")
    return ports, instances


def device(library, name):
    """The device cell NAME from build/layout/devices, added to the library once."""
    for cell in library.cells:
        if cell.name == name:
            return cell
    path = DEVICES / f"{name}.gds"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run the device step first")
    source = gdstk.read_gds(str(path))
    top = [cell for cell in source.top_level() if cell.name == name]
    if len(top) != 1:
        raise ValueError(f"{path} has no top cell named {name}")
    for cell in top[0].dependencies(True) + top:
        library.add(cell)
    return top[0]


def place(top, cell, x, y, rotation=0, x_reflection=False):
    reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    top.add(reference)
    return reference


def shapes(reference, layer):
    """Bounding boxes of the reference's own polygons on one layer, in the parent's coordinates."""
    boxes = []
    for polygon in reference.get_polygons(depth=None, layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


def boxes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, in its own coordinates."""
    found = []
    for polygon in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


def rect(top, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def wire(top, layer, points, width=None):
    """A Manhattan wire through the points, with square ends that cover each corner."""
    half = (width or WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(top, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(top, x, y, lower, upper, columns=1, rows=1):
    """Cuts and pads from the lower metal up to the upper one, centred on (x, y)."""
    first, last = STACK.index(lower), STACK.index(upper)
    if first >= last:
        raise ValueError(f"no via from {lower} up to {upper}")
    for bottom, topmost in zip(STACK[first:last], STACK[first + 1:last + 1]):
        cut, size, pad_low, pad_high = CUT[(bottom, topmost)]
        pitch = size + {"mcon": 0.19, "via": 0.17, "via2": 0.20, "via3": 0.20, "via4": 0.80}[cut]
        span_x = (columns - 1) * pitch
        span_y = (rows - 1) * pitch
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + column * pitch
                cy = y - span_y / 2 + row * pitch
                rect(top, cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        rect(top, bottom, x - span_x / 2 - pad_low / 2, y - span_y / 2 - pad_low / 2,
             x + span_x / 2 + pad_low / 2, y + span_y / 2 + pad_low / 2)
        rect(top, topmost, x - span_x / 2 - pad_high / 2, y - span_y / 2 - pad_high / 2,
             x + span_x / 2 + pad_high / 2, y + span_y / 2 + pad_high / 2)


def label(top, text, layer, x, y):
    """A port label on metal, for LVS and for the top cell's pins."""
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def write(library, name):
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{name}.gds"
    library.write_gds(str(path))
    return path
