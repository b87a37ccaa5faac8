import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tracks import boxes, device, label, place, read_devices, read_netlist, rect, snap, via, wire, write  # noqa: E402

CELL = "power_down"

# LANES
# Pins stand on lanes one LANE apart: a device's two strips and its gate take three lanes about its centre. No lane
# holds pins of both rows, so a stub never meets another net's stub whatever the netlist's wiring, and a port column
# takes a lane that holds no pin.
LANE = 0.395

# ROWS, bottom to top, each device at its centre lane
# The park switch sits at the left end of the PMOS row, next to GATE's edge. Each NMOS stands between two PMOS.
ROWS = [
    ("nfet", "VSS", [("xinv2n", 4), ("xinv1n", 11)]),
    ("pfet", "VIN", [("xpark", 0), ("xinv2p", 7), ("xinv1p", 14)]),
]

# PORT EDGES AND COLUMN LANES
# GATE leaves at the left on its track, EN at the top, ENB and ENO at the bottom, VIN and VSS on the straps.
LEFT = "GATE"
TOP = "EN"
BOTTOM = ["ENB", "ENO"]
COLUMNS = {"ENB": 2, "ENO": 9, "EN": 16}
STRAPS = ("VSS", "VIN")

# Tracks bottom to top. GATE runs nearest the PMOS row, which keeps the park switch's drain short.
ORDER = ["EN", "ENB", "ENO", "GATE"]

# PITCHES AND CLEARANCES (um)
MARGIN = 0.5
TRACK = 0.8
WIDE = 0.5
STRAP = 1.0
CLEAR = 0.325  # from a track's centre to the nearest gate via pad, met2 spacing over the via2 pad's half


def ring(cell, side):
    """The li box of the guard ring's bottom or top edge."""
    edges = boxes(cell, "li")
    return min(edges, key=lambda box: box[1]) if side == "bottom" else max(edges, key=lambda box: box[3])


library = gdstk.Library()
top = gdstk.Cell(CELL)
library.add(top)
ports, instances = read_netlist(CELL)
nets = {name: terminals for name, terminals, _, _ in instances}
cell_of = {name: cell for cell, _, _, names in read_devices(CELL) for name in names}
placed_names = [name for *_, slots in ROWS for name, _ in slots]
assert sorted(placed_names) == sorted(nets), f"placed {sorted(placed_names)}, netlist has {sorted(nets)}"
pin_lanes = [lane + step for *_, slots in ROWS for _, lane in slots for step in (-1, 0, 1)]
assert len(set(pin_lanes)) == len(pin_lanes), "two pins share a lane"
assert not set(COLUMNS.values()) & set(pin_lanes), "a port column stands on a pin's lane"
origin = MARGIN - min(LANE * lane + device(library, cell_of[name]).bounding_box()[0][0]
                      for *_, slots in ROWS for name, lane in slots)

# PINS
# A pin is its net, its place in the device and where it goes. The row's rail runs along the ring edge away from the
# channel, and a source or drain on the row's supply goes there. Every other pin, gates included, goes to a track in
# the channel. A drain on GATE takes the left strip, nearer the left edge.
rows = []
for kind, supply, slots in ROWS:
    side = "top" if kind == "pfet" else "bottom"
    placed = []
    for name, lane in slots:
        cell = device(library, cell_of[name])
        drain, gate, source, bulk = nets[name]
        assert bulk == supply, f"{name}: body {bulk} in a {kind} row on {supply}"
        metal = boxes(cell, "met1")
        strips = sorted((box for box in metal if box[1] < 0 < box[3]), key=lambda box: box[0])
        assert [round((x0 + x1) / 2, 3) for x0, _, x1, _ in strips] == [-LANE, LANE], f"{name}: strips off the lanes"
        pads = [box for box in metal if box not in strips]
        strip_bottom, strip_top = strips[0][1], strips[0][3]
        left, right = (drain, source) if drain == LEFT else (source, drain)
        pins = []
        for net, (x0, y0, x1, y1) in zip((left, right), strips):
            if net == supply:
                pins.append((net, (x0 + x1) / 2, y1 - 0.16 if side == "top" else y0 + 0.16, "rail"))
            else:
                pins.append((net, (x0 + x1) / 2, y0 + 0.16 if side == "top" else y1 - 0.16, "track"))
        # The gate via sits 0.3 um past the strips' ends, on the pad that faces the channel.
        if side == "top":
            x0, y0, x1, y1 = min(pads, key=lambda box: box[1])
            pins.append((gate, (x0 + x1) / 2, snap(min((y0 + y1) / 2, strip_bottom - 0.3)), "track"))
        else:
            x0, y0, x1, y1 = max(pads, key=lambda box: box[3])
            pins.append((gate, (x0 + x1) / 2, snap(max((y0 + y1) / 2, strip_top + 0.3)), "track"))
        placed.append((name, cell, origin + LANE * lane, pins, ring(cell, side)))
    rows.append((kind, supply, side, placed))

# TRACKS
# Every net of a channel pin gets a track, and so does every signal port.
signals = {net for *_, placed in rows for *_, pins, _ in placed for net, *_, to in pins if to == "track"}
signals |= {port for port in ports if port not in STRAPS}
tracks = sorted(signals, key=lambda net: (ORDER.index(net) if net in ORDER else len(ORDER), net))

# HEIGHTS
# The NMOS rail is the VSS strap's centre, the PMOS rail the VIN strap's.
nmos, pmos = rows
rail = {"VSS": STRAP / 2}
n_y = rail["VSS"] - (nmos[3][0][4][1] + nmos[3][0][4][3]) / 2
n_pad = max(y for *_, pins, _ in nmos[3] for *_, y, to in pins if to == "track") + 0.16
track_y = {net: snap(n_y + n_pad + CLEAR + j * TRACK) for j, net in enumerate(tracks)}
p_pad = min(y for *_, pins, _ in pmos[3] for *_, y, to in pins if to == "track") - 0.16
p_y = snap(max(track_y.values()) + CLEAR - p_pad)
rail["VIN"] = snap(p_y + (pmos[3][0][4][1] + pmos[3][0][4][3]) / 2)
height = rail["VIN"] + STRAP / 2
row_y = {"nfet": n_y, "pfet": p_y}

# COLUMNS
# VIN or VSS on a track, as from a gate tied off, reaches its strap through a column on the next free lane right
# of the port columns.
supplies = [net for net in tracks if net in STRAPS]
column_x = {net: origin + LANE * lane for net, lane in COLUMNS.items()}
for j, net in enumerate(supplies):
    column_x[net] = origin + LANE * (max(COLUMNS.values()) + 1 + j)
right = max(x + cell.bounding_box()[1][0] for *_, placed in rows for _, cell, x, *_ in placed)
width = snap(max([right] + list(column_x.values())) + MARGIN)

# DEVICES, RINGS AND RAILS
for kind, supply, side, placed in rows:
    y_row = row_y[kind]
    y_rail = rail[supply]
    for name, cell, x, pins, (x0, _, x1, _) in placed:
        place(top, cell, x, y_row)
        count = int((x1 - x0 - 0.6) / 0.8) + 2
        for j in range(count):
            via(top, snap(x + x0 + 0.3 + j * (x1 - x0 - 0.6) / (count - 1)), y_rail, "li", "met1")
    first = min(x + box[0] for *_, x, _, box in placed)
    last = max(x + box[2] for *_, x, _, box in placed)
    wire(top, "met1", [(first, y_rail), (last, y_rail)], 0.4)
    if kind == "pfet":
        # One well over the row, so the devices' wells never stand closer than the well spacing.
        x0 = min(x + cell.bounding_box()[0][0] for _, cell, x, *_ in placed)
        x1 = max(x + cell.bounding_box()[1][0] for _, cell, x, *_ in placed)
        (_, y0), (_, y1) = placed[0][1].bounding_box()
        top.add(gdstk.rectangle((x0, y_row + y0), (x1, y_row + y1), 64, 20))

# STRAPS
for net, y in rail.items():
    rect(top, "met3", 0, y - STRAP / 2, width, y + STRAP / 2)
    label(top, net, "met3", 0.1, y)

# STUBS
# Each pin drops a via and runs on met2 to its track, or to the rail, where a stack reaches the strap.
spans = {net: [] for net in tracks}
for kind, supply, side, placed in rows:
    for name, cell, x, pins, _ in placed:
        for net, dx, dy, to in pins:
            x_pin, y_pin = snap(x + dx), snap(row_y[kind] + dy)
            via(top, x_pin, y_pin, "met1", "met2")
            end = rail[supply] if to == "rail" else track_y[net]
            wire(top, "met2", [(x_pin, y_pin), (x_pin, end)])
            if to == "rail":
                via(top, x_pin, end, "met1", "met3")
            else:
                spans[net].append(x_pin)

# PORT COLUMNS
for net, x in column_x.items():
    x, y = snap(x), track_y[net]
    spans[net].append(x)
    if net in STRAPS:
        end = rail[net]
        via(top, x, end, "met2", "met3")
    else:
        end = height if net == TOP else 0
        label(top, net, "met2", x, 0.1 if net in BOTTOM else height - 0.1)
    rect(top, "met2", x - 0.07, min(y, end), x + 0.07, max(y, end))

# TRACKS
# Stubs of one net on neighbouring lanes are too close for a via each, so a met2 bar joins them under one via.
for net in tracks:
    y = track_y[net]
    xs = sorted(spans[net])
    groups = [[x] for x in xs[:1]]
    for x in xs[1:]:
        if x - groups[-1][-1] < 1.5 * LANE:
            groups[-1].append(x)
        else:
            groups.append([x])
    for group in groups:
        via(top, group[len(group) // 2], y, "met2", "met3")
        if len(group) > 1:
            rect(top, "met2", group[0] - 0.185, y - 0.185, group[-1] + 0.185, y + 0.185)
    if net == LEFT:
        rect(top, "met3", 0, y - WIDE / 2, max(xs + [0]) + WIDE / 2, y + WIDE / 2)
        label(top, net, "met3", 0.1, y)
    elif len(xs) > 1:
        wire(top, "met3", [(xs[0], y), (xs[-1], y)], WIDE)

print(f"{CELL}: {width:.2f} by {height:.2f} um")
write(library, CELL)
