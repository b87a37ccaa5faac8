import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tracks import LAYER, OUT, label, rect, snap, via, wire, write  # noqa: E402

CELL = "stringtrim_ldo"
LAYER_NAME = {number: name for name, (number, datatype) in LAYER.items() if datatype == 20}
SPACE = {"met2": 0.14, "met3": 0.3, "met4": 0.3}

# PITCHES AND CLEARANCES (um)
RING = 2.0        # width of each ring side
RING_GAP = 1.0    # between the VSS and VIN rings
EDGE = 6.5        # macro edge to the first block
TRACK = 0.8       # met3 track pitch over error_amp
WIDE = 0.5        # signal track and column width
GRID_STEP = 0.05  # search step along a port for a clear escape
STRAP = 2.0       # VOUT fingers and supply stubs


class Block:
    """A drawn block placed in the top cell, with its ports and metal in the top cell's coordinates."""

    def __init__(self, name, rotation=0):
        source = gdstk.read_gds(str(OUT / f"{name}.gds"))
        found = [cell for cell in source.top_level() if cell.name == name]
        if len(found) != 1:
            raise ValueError(f"{name}.gds has no top cell named {name}")
        for cell in found[0].dependencies(True) + found:
            if cell.name not in names:
                library.add(cell)
                names.add(cell.name)
        self.name = name
        self.reference = gdstk.Reference(found[0], (0, 0), rotation=rotation)
        top.add(self.reference)
        self.move(0, 0)

    def move(self, left, bottom):
        """Places the block with its bounding box's lower left corner at (left, bottom)."""
        self.reference.origin = (0, 0)
        (x0, y0), _ = self.reference.bounding_box()
        self.reference.origin = (snap(left - x0), snap(bottom - y0))
        (self.x0, self.y0), (self.x1, self.y1) = self.reference.bounding_box()
        self.metal = {}
        for layer in SPACE:
            number, datatype = LAYER[layer]
            self.metal[layer] = [box(polygon) for polygon in
                                 self.reference.get_polygons(depth=None, layer=number, datatype=datatype)]
        self.ports = {}
        for text in self.reference.get_labels(depth=0):
            layer = LAYER_NAME[text.layer]
            self.ports[text.text] = (layer, round(text.origin[0], 3), round(text.origin[1], 3))

    def own(self, port):
        """The port's metal on its layer: every shape joined to the one under its label."""
        layer, x, y = self.ports[port]
        group = [b for b in self.metal[layer] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        grown = True
        while grown:
            grown = False
            for b in self.metal[layer]:
                if b not in group and any(touch(b, g, 2e-6) for g in group):
                    group.append(b)
                    grown = True
        return group

    def extent(self, port):
        group = self.own(port)
        return (min(b[0] for b in group), min(b[1] for b in group), max(b[2] for b in group),
                max(b[3] for b in group))

    def escape(self, port, direction, reach=0.0, width=None):
        """Extends the port's wire straight out of the block to `reach` past its edge, after checking that no other
        shape of the block on that layer stands within spacing. The wire leaves from the label, or failing that from
        the nearest clear point along the port's own metal. Returns the end point and the layer."""
        layer, x, y = self.ports[port]
        half = (width or (0.3 if layer != "met2" else 0.14)) / 2
        group = self.own(port)
        x0, y0, x1, y1 = self.extent(port)
        across = direction in ("left", "right")
        low, high = (y0, y1) if across else (x0, x1)
        here = y if across else x
        steps = int((high - low) / GRID_STEP)
        starts = sorted((low + half + k * GRID_STEP for k in range(steps + 1) if low + half + k * GRID_STEP <= high - half),
                        key=lambda value: abs(value - here))
        for start in [here] + starts:
            sx, sy = (x, snap(start)) if across else (snap(start), y)
            if not any(b[0] <= sx <= b[2] and b[1] <= sy <= b[3] for b in group):
                continue
            end = {"up": (sx, self.y1 + reach), "down": (sx, self.y0 - reach),
                   "left": (self.x0 - reach, sy), "right": (self.x1 + reach, sy)}[direction]
            path = (min(sx, end[0]) - half, min(sy, end[1]) - half, max(sx, end[0]) + half, max(sy, end[1]) + half)
            if not any(b not in group and touch(b, path, SPACE[layer]) for b in self.metal[layer]):
                wire(top, layer, [(sx, sy), end], 2 * half)
                return end, layer
        raise ValueError(f"{self.name} {port}: no clear {direction} escape on {layer}")


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


def touch(a, b, space=0.0):
    space -= 1e-6
    return a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]


def hline(layer, y, x0, x1, width=WIDE):
    wire(top, layer, [(x0, y), (x1, y)], width)


def vline(layer, x, y0, y1, width=WIDE):
    wire(top, layer, [(x, y0), (x, y1)], width)


library = gdstk.Library()
top = gdstk.Cell(CELL)
library.add(top)
names = {CELL}


# BLOCKS
# error_amp brings every signal port up its met4 columns, so the other blocks stand around its top edge. beta_ref
# stands west of it, top-aligned so that its IBIAS and enable columns rise into the same channel. pass_fet and
# power_down stand over it, with pass_fet's GATE end over the amplifier's GATE column. trim_string stands east of
# it, turned half a turn so that its FB line faces the amplifier's INN column.
amplifier = Block("error_amp")
reference = Block("beta_ref")
string = Block("trim_string", rotation=math.pi)
pass_device = Block("pass_fet")
power = Block("power_down")

inner = RING + RING_GAP + RING
amplifier.move(0, EDGE)
reference.move(EDGE, amplifier.y1 - (reference.y1 - reference.y0))
amplifier.move(reference.x1 + 3.0, EDGE)

# CHANNEL OVER THE AMPLIFIER
# IBIAS and FB share the lowest track, on either side of the VREF column that rises between them.
north = amplifier.y1
track = {"IBIAS": north + 1.2, "FB": north + 1.2, "ENB": north + 1.2 + TRACK, "ENO": north + 1.2 + 2 * TRACK}
channel_top = track["ENO"] + WIDE / 2 + 0.6

# FB's track meets the string's FB line where it leaves the string's west edge.
string.move(amplifier.x1 + 5.0, 0)
string.move(string.x0, track["FB"] - string.ports["FB"][2])

# CHANNEL WIRING
# Every signal column rises on met4 to its track and turns onto met3 there.
ends = {}
for block, port, net in ((amplifier, "IBIAS", "IBIAS"), (reference, "IBIAS", "IBIAS"),
                         (amplifier, "EN", "ENO"), (reference, "EN", "ENO"),
                         (amplifier, "ENB", "ENB"), (reference, "ENB", "ENB"), (amplifier, "INN", "FB")):
    (x, y), layer = block.escape(port, "up", track[net] - block.y1)
    via(top, x, y, "met3", "met4")
    ends.setdefault(net, []).append(x)

# FB leaves the string on its own met2 line and turns onto the track at the string's edge.
(x, y), _ = string.escape("FB", "left", 0.6)
via(top, x, y, "met2", "met3")
ends["FB"].append(x)

# PASS DEVICE AND POWER-DOWN
# GATE leaves pass_fet at its right end and power_down at its left end, and the amplifier's GATE column rises
# between them, so GATE stays a few microns long and far from FB.
gate_x = amplifier.ports["GATE"][1]
pass_device.move(gate_x - 1.5 - (pass_device.x1 - pass_device.x0), channel_top)
power.move(gate_x + 1.5, channel_top)
gate_ends = []
for block, direction in ((pass_device, "right"), (power, "left")):
    (x, y), layer = block.escape("GATE", direction, abs(gate_x - (block.x1 if direction == "right" else block.x0)))
    via(top, x, y, layer, "met4")
    gate_ends.append(y)
amplifier.escape("GATE", "up", max(gate_ends) - amplifier.y1)

# ENO and ENB come down from power_down to their tracks.
for port, net in (("ENO", "ENO"), ("ENB", "ENB")):
    layer, x, y = power.ports[port]
    power.escape(port, "down", power.y0 - track[net])
    via(top, x, track[net], layer, "met3")
    ends[net].append(x)
for net, xs in ends.items():
    hline("met3", track[net], min(xs), max(xs))

# EAST SIDE: VOUT COLUMN AND TRIM TRACKS
# The string's VOUT leaves at its east edge and rises there to the VOUT track over the macro. The TRIM lines rise
# out of the string's top edge and run east to their pins.
vout_x = string.x1 + 1.2
trim_y = {}
for k, bit in enumerate(["TRIM3", "TRIM2", "TRIM1", "TRIM0"]):
    trim_y[bit] = string.y1 + 1.0 + k * TRACK
    (x, y), layer = string.escape(bit, "up", trim_y[bit] - string.y1)
    via(top, x, y, layer, "met3")
vout_y = max(list(trim_y.values()) + [pass_device.y1, power.y1]) + 1.4

# MACRO OUTLINE AND RINGS
# VSS outside, VIN inside. Each ring has met3 sides along the top and bottom and met4 sides up the west and east,
# so a signal crosses a ring on the other layer.
width = vout_x + WIDE / 2 + 1.5 + inner
height = vout_y + WIDE / 2 + 1.5 + inner
RING_VIAS = 4
for net, inset in (("VSS", 0.0), ("VIN", RING + RING_GAP)):
    x0, y0, x1, y1 = inset, inset, width - inset, height - inset
    rect(top, "met3", x0, y0, x1, y0 + RING)
    rect(top, "met3", x0, y1 - RING, x1, y1)
    rect(top, "met4", x0, y0, x0 + RING, y1)
    rect(top, "met4", x1 - RING, y0, x1, y1)
    for x in (x0 + RING / 2, x1 - RING / 2):
        for y in (y0 + RING / 2, y1 - RING / 2):
            via(top, x, y, "met3", "met4", RING_VIAS, RING_VIAS)
vss_side = RING / 2
vin_side = RING + RING_GAP + RING / 2
label(top, "VSS", "met3", width / 2, vss_side)

# BLOCK SUPPLIES
# error_amp's straps drop to the bottom sides, beta_ref's columns to the west and bottom sides, the string's rails
# run east to the east sides, and power_down's straps rise to the top sides.
for net, side in (("VSS", vss_side), ("VIN", vin_side)):
    (x, y), layer = amplifier.escape(net, "down", amplifier.y0 - side, 1.0)
    via(top, x, y, "met2", "met3", 2, 3)
reference.escape("VIN", "left", reference.x0 - vin_side, 1.0)
(x, y), _ = reference.escape("VSS", "down", reference.y0 - vss_side, 1.0)
via(top, x, y, "met3", "met4", 2, 3)
for net, side in (("VSS", vss_side), ("VIN", vin_side)):
    (x, y), _ = string.escape(net, "right", width - side - string.x1)
    via(top, x, y, "met3", "met4", 3, 2)
for net, side in (("VSS", vss_side), ("VIN", vin_side)):
    layer, x, y = power.ports[net]
    x0, y0, x1, y1 = power.extent(net)
    column = x0 + 0.5 if net == "VSS" else (x0 + x1) / 2
    via(top, column, (y0 + y1) / 2, "met3", "met4")
    vline("met4", column, (y0 + y1) / 2, height - side, 0.6)
    via(top, column, height - side, "met3", "met4", 1, 3)

# VIN PIN AND PASS DEVICE SUPPLY
# The pass device's VIN strap runs straight out to the west edge, where the VIN pin is, over both ring sides.
x0, y0, x1, y1 = pass_device.extent("VIN")
rect(top, "met3", 0, y0, x0, y1)
via(top, vin_side, (y0 + y1) / 2, "met3", "met4", 3, max(1, int((y1 - y0 - 0.1) / 0.4)))
label(top, "VIN", "met3", 0.5, (y0 + y1) / 2)

# VOUT FINGERS
# Met4 fingers run from the pass device's VOUT strap to the pins on the top edge. The last one also meets the VOUT
# track, which carries the string's 1 uA to its east column.
x0, y0, x1, y1 = pass_device.extent("VOUT")
fingers = [x0 + STRAP / 2 + k * (x1 - x0 - 3 * STRAP) / 3 for k in range(4)]
for x in fingers:
    via(top, x, (y0 + y1) / 2, "met3", "met4", 3, max(1, int((y1 - y0 - 0.1) / 0.4)))
    vline("met4", x, (y0 + y1) / 2, height - STRAP / 2, STRAP)
    label(top, "VOUT", "met4", x, height - 0.5)
via(top, fingers[-1], vout_y, "met3", "met4", 3, 1)
hline("met3", vout_y, fingers[-1], vout_x)
via(top, vout_x, vout_y, "met3", "met4")
(x, y), _ = string.escape("VOUT", "right", vout_x - string.x1)
via(top, x, y, "met3", "met4")
vline("met4", vout_x, y, vout_y)

# INPUT PINS
# VREF rises straight from the amplifier's INP column, EN from power_down's top edge.
amplifier.escape("INP", "up", height - amplifier.y1 - 0.15)
label(top, "VREF", "met4", amplifier.ports["INP"][1], height - 0.5)
(x, y), layer = power.escape("EN", "up", 0.6)
via(top, x, y, layer, "met4")
vline("met4", x, y, height - 0.15, 0.3)
label(top, "EN", "met4", x, height - 0.5)
for bit, y in trim_y.items():
    hline("met3", y, string.ports[bit][1], width - WIDE / 2)
    label(top, bit, "met3", width - 0.5, y)

print(f"{CELL}: {width:.1f} by {height:.1f} um")
write(library, CELL)
