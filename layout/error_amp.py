import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tracks import (boxes, device, label, place, read_devices, read_netlist, rect, shapes, snap, via,  # noqa: E402
                    wire, write)

CELL = "error_amp"
PORTS = ["VIN", "VSS", "INP", "INN", "GATE", "IBIAS", "EN", "ENB"]

# ROWS, bottom to top
# Each row is one well type and its groups left to right. Group k of every row starts at one x, so the pair rows
# line up as ABBA (A on INP) over BAAB with a dummy at each end. Each mirror sits beside its cascode.
ROWS = [
    ("nfet", [["xfloor", "xpreup", "xpresw", "xpreset", "xpredn", "xwakeinvn", "xholdn", "xoffx", "xceilsense", "xfn",
               "xbottom", "xsink", "xlimit", "xoffvbn", "xrepn", "xrepfn"]]),
    ("nfet", [["xdetref", "xdetfb", "xoffwake", "xpull", "xdref", "xdfb", "xturn", "xturncas", "xnref", "xsinkp",
               "xoffnref", "xcasntop", "xcasnbottom", "xcaspfeed"]]),
    ("pfet", [["dummy", "xfb1", "xref1", "xref2", "xfb2", "dummy"],
              ["xpmircas", "xpmir", "xpush", "xpushcas", "xoffmir", "xholdp"],
              ["xfp", "xoffp", "xoffvbp", "xtop", "xsource"]]),
    ("pfet", [["dummy", "xref3", "xfb3", "xfb4", "xref4", "dummy"],
              ["xdetup", "xoffbias", "xcaspdiode", "xceilup", "xceiloff", "xprefeedsw", "xpresetp", "xwakeinvp"],
              ["xrepp", "xrepfp"]]),
    ("pfet", [["xtail1", "xtail2", "xbias", "xtail3", "xtail4", "xfeedn", "xfeedr", "xfeedrcas", "xcasnfeed",
               "xceilref1", "xceilref2", "xprefeed1", "xprefeed2", "xprefeed3", "xprefeed4"]]),
]
DUMMY = "xref1"
RESISTOR = "xrlag1"
CAPACITOR = "xclag1"
SUPPLY = {"nfet": "VSS", "pfet": "VIN"}

# A group whose body is not its row's supply gets a well of its own, tied through its guard rings to that net. It
# must be a PMOS row's first group, so the supply rail never runs under it.
OWN_WELL = {"TAIL"}

# COLUMNS (met4, left to right over the rows), which also order the tracks in a channel
# IBIAS carries the input ripple, so INP stands between it and INN, whose source impedance is about 290 kOhm.
COLUMNS = ["GATE", "LAG", "LAG5", "PRES", "FEED", "WAKE", "WAKEB", "CEIL", "FEEDD", "EN", "ENB", "X", "XC", "P", "SD",
           "VR", "VBN", "NREF", "NREFC", "VBP", "VQ", "VCP", "VCN", "VCNB", "DETS", "DREF", "DFB", "PMIRC", "PMIRD",
           "PMIR", "IBIAS", "INP", "INN", "TAIL"]

# GATE sees the full gain of the class-AB stage, so each fF from X or P to it costs about 1.7 degrees of margin at
# 10 uA. Its column stands beside LAG, which the lag capacitor holds still, and its track runs last in a channel with
# an empty track before it.
QUIET = "GATE"

# PITCHES AND CLEARANCES (um)
TRACK = 0.8
WIDE = 0.5
COLUMN = 0.8
GAP = {"nfet": 0.4, "pfet": 0.3}
SPLIT = 1.6  # beside an own well, over the 1.27 um n-well spacing
LEAD = 0.8
RAIL = 0.4
STRAP = 1.0


def ring_y(cell):
    """Centre of the bottom edge of the cell's guard ring."""
    ring = min(boxes(cell, "li"), key=lambda box: box[1])
    return (ring[1] + ring[3]) / 2


def ring_vias(x0, x1, y):
    """Contacts along a guard ring's bottom edge, the end ones over its corners."""
    count = int((x1 - x0 - 0.6) / 0.8) + 2
    for j in range(count):
        via(top, snap(x0 + 0.3 + j * (x1 - x0 - 0.6) / (count - 1)), y, "li", "met1")


def order(net):
    return (net == QUIET, net in SUPPLY.values(), COLUMNS.index(net) if net in COLUMNS else len(COLUMNS), net)


library = gdstk.Library()
top = gdstk.Cell(CELL)
library.add(top)
devices = {name: instances for name, _, _, instances in read_devices(CELL)}
cell_of = {name: cell for cell, names in devices.items() for name in names if name.startswith("x")}
cell_of["dummy"] = cell_of[DUMMY]
nets = {name: terminals for name, terminals, _, _ in read_netlist(CELL)[1]}
# The dummies share the pair's well, where a P+ terminal at VIN would forward-bias it, so all four go to the body.
nets["dummy"] = [nets[DUMMY][3]] * 4


def width(name):
    (x0, _), (x1, _) = device(library, cell_of[name]).bounding_box()
    return x1 - x0


# LEFT SIDE: LAG CAPACITOR, LAG WIRE, LAG RESISTOR
capacitor = device(library, cell_of[CAPACITOR])
resistor = device(library, cell_of[RESISTOR])
(cx0, cy0), (cx1, cy1) = capacitor.bounding_box()
(rx0, ry0), (rx1, ry1) = resistor.bounding_box()
bus = (0.0, 1.0)
lag_x = cx1 - cx0 + 0.7
res_x = lag_x + 1.0 - rx0
x_rows = res_x + rx1 + 1.5


def body(kind, k, group):
    """The net of a group's well and guard rings."""
    found = {nets[name][3] for name in group}
    assert len(found) == 1, f"group {group} has bodies {sorted(found)}"
    net = found.pop()
    assert net == SUPPLY[kind] or (net in OWN_WELL and kind == "pfet" and k == 0), \
        f"group {group}: body {net} in a {kind} row"
    return net


# GRID COLUMNS
# Group k starts where the widest group k - 1 of the rows that have a group k ends, a well spacing on from a group
# in a well of its own.
starts = [x_rows]
for k in range(max(len(groups) for _, groups in ROWS) - 1):
    starts.append(max(starts[k] + sum(width(name) + GAP[kind] for name in groups[k])
                      + (SPLIT if body(kind, k, groups[k]) != SUPPLY[kind] else 1.0)
                      for kind, groups in ROWS if k + 1 < len(groups)))

# PINS
# A pin is (net, x, height over the rail, direction, rail net). Sources and drains go down to the channel under their
# row, gates up to the channel over it; one on its group's body goes down to the rail instead. A group in a well of
# its own has a rail piece of its own, which one pin just left of the group takes down to the channel.
rows = []
wells = []
for kind, groups in ROWS:
    placed, pins = [], []
    for k, group in enumerate(groups):
        well = body(kind, k, group)
        x = starts[k]
        for name in group:
            cell = device(library, cell_of[name])
            (bx0, _), (bx1, _) = cell.bounding_box()
            x -= bx0
            base = ring_y(cell)
            metal = boxes(cell, "met1")
            strips = [box for box in metal if box[1] < 0 < box[3]]
            drain, gate, source, _ = nets[name]
            for j, (x0, y0, x1, y1) in enumerate(strips):
                pins.append((drain if j % 2 else source, x + (x0 + x1) / 2, y0 + 0.16 - base, "down", well))
            # The gate via sits 0.14 um clear of the strips' ends, which short gates come near. A gate on the body
            # takes its bottom pad straight down to the rail.
            strip_top = max(box[3] for box in strips)
            strip_bottom = min(box[1] for box in strips)
            if gate == well:
                for x0, y0, x1, y1 in (box for box in metal if box[3] < strip_bottom):
                    pins.append((gate, x + (x0 + x1) / 2, snap((y0 + y1) / 2 - base), "down", well))
            else:
                for x0, y0, x1, y1 in (box for box in metal if box[1] > strip_top):
                    pins.append((gate, x + (x0 + x1) / 2, snap(max((y0 + y1) / 2, strip_top + 0.3) - base), "up",
                                 well))
            placed.append((name, cell, x, base))
            x += bx1 + GAP[kind]
        if well != SUPPLY[kind]:
            pins.append((well, starts[k] - LEAD, 0.0, "down", None))
            wells.append((len(rows), well, starts[k], x - GAP[kind]))
    rows.append((kind, placed, pins))

# The resistor's units turn at alternate ends, so both ends of the chain, X and LAG4, come out at the bottom.
units = devices[cell_of[RESISTOR]]
res_base = ring_y(resistor)
pads = {"bottom": [box for box in boxes(resistor, "met1") if box[3] < 0],
        "top": [box for box in boxes(resistor, "met1") if box[1] > 0]}
ends = {"bottom": [], "top": []}
for k, name in enumerate(units):
    a, b = nets[name][:2] if name != "dummy" else ("VSS", "VSS")
    ends["bottom"].append(a if k % 2 else b)
    ends["top"].append(b if k % 2 else a)
# An end left over at the top, as with an odd count, runs down over its own unit on met2.
for end in ("bottom", "top"):
    for k, net in enumerate(ends[end]):
        x0, y0, x1, y1 = pads[end][k]
        if (net == "VSS" and end == "bottom") or (net != "VSS" and ends[end].count(net) == 1):
            rows[0][2].append((net, res_x + (x0 + x1) / 2, y0 + 0.16 - res_base, "down", "VSS"))

# CHANNELS
# Channel k lies under row k: the gates of row k - 1 on its lower tracks, the sources and drains of row k on its
# upper tracks.
channels = []
for k in range(len(rows) + 1):
    upper = set() if k == len(rows) else {p[0] for p in rows[k][2] if p[3] == "down" and p[0] != p[4]}
    lower = set() if k == 0 else {p[0] for p in rows[k - 1][2] if p[3] == "up"}
    if k == 0:
        upper.add("LAG")
    channels.append((sorted(lower, key=order), sorted(upper, key=order)))

# HEIGHTS
y = bus[1] + 0.5
track_y = {}
rails = []
for k, (lower, upper) in enumerate(channels):
    for j, net in enumerate(lower):
        track_y[(k, "up", net)] = y + 0.6 + j * TRACK
    first = y + 0.6 + (len(lower) + (1 if lower else 0)) * TRACK
    spacer = 1 if QUIET in upper[1:] else 0
    for j, net in enumerate(upper):
        track_y[(k, "down", net)] = first + (j + (spacer if net == QUIET else 0)) * TRACK
    y += max(1.6, 0.6 + (len(lower) + len(upper) + spacer + (1 if lower and upper else 0)) * TRACK)
    if k == len(rows):
        break
    kind, placed, pins = rows[k]
    rail = y + max(base - cell.bounding_box()[0][1] for _, cell, _, base in placed)
    rails.append(rail)
    y = rail + max(cell.bounding_box()[1][1] - base for _, cell, _, base in placed) + 0.3
height = max(y, bus[1] + 0.6 + cy1 - cy0 + 1.4)

# RIGHT SIDE: SUPPLY STRAPS
x_right = max(x + cell.bounding_box()[1][0] for _, placed, _ in rows for _, cell, x, _ in placed)
strap_x = {"VIN": x_right + 1.5, "VSS": x_right + 3.0}
for net, x in strap_x.items():
    wire(top, "met2", [(x, bus[0]), (x, height)], STRAP)
    label(top, net, "met2", x, height - 1.0)
via(top, strap_x["VSS"], (bus[0] + bus[1]) / 2, "met2", "met4", 2, 2)

# LAG CAPACITOR
# The top plates join on met4 over the array's top edge and the bottom plates through the strips at the columns'
# sides, brought below it to the ground bus, so no wire crosses a plate.
cap = place(top, capacitor, -cx0, bus[1] + 0.6 - cy0)
(cap_x0, cap_y0), (cap_x1, cap_y1) = cap.bounding_box()
plates = shapes(cap, "met4")
strips = [box for box in plates if box[3] - box[1] > 0.9 * (cap_y1 - cap_y0)]
stubs = [box for box in plates if abs(box[3] - cap_y1) < 0.01 and box not in strips]
for x0, y0, x1, y1 in stubs:
    rect(top, "met4", x0, y1, x1, y1 + 0.7)
rect(top, "met4", min(box[0] for box in stubs), cap_y1 + 0.6, lag_x + 0.3, cap_y1 + 1.4)
wire(top, "met4", [(lag_x, cap_y1 + 1.0), (lag_x, track_y[(0, "down", "LAG")])], 0.6)
via(top, lag_x, track_y[(0, "down", "LAG")], "met3", "met4")
for x0, y0, x1, y1 in strips:
    rect(top, "met4", x0, bus[1] - 0.1, x1, y0)
rect(top, "met4", 0, bus[0], strap_x["VSS"] + 0.5, bus[1])

# LAG RESISTOR
res = place(top, resistor, res_x, rails[0] - res_base)
dy = rails[0] - res_base
for end in ("bottom", "top"):
    for k in range(len(units) - 1):
        if ends[end][k] == ends[end][k + 1] != "VSS":
            x0, y0, _, y1 = pads[end][k]
            _, _, x1, _ = pads[end][k + 1]
            rect(top, "met1", res_x + x0, dy + y0, res_x + x1, dy + y1)
ring_top = max(boxes(resistor, "li"), key=lambda box: box[3])
for k, net in enumerate(ends["top"]):
    if net == "VSS":
        x0, y0, x1, y1 = pads["top"][k]
        x = res_x + (x0 + x1) / 2
        via(top, x, dy + (ring_top[1] + ring_top[3]) / 2, "li", "met1")
        wire(top, "met1", [(x, dy + y1 - 0.2), (x, dy + (ring_top[1] + ring_top[3]) / 2)], x1 - x0)

# ROWS: DEVICES, WELLS AND RAILS
for k, (kind, placed, pins) in enumerate(rows):
    rail = rails[k]
    first = min(x + cell.bounding_box()[0][0] for _, cell, x, _ in placed)
    for name, cell, x, base in placed:
        place(top, cell, x, rail - base)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        ring = min(boxes(cell, "li"), key=lambda box: box[1])
        ring_vias(x + ring[0], x + ring[2], rail)
        # The kit draws the bottom gate pad of a short gate under met1's minimum area.
        for x0, y0, x1, y1 in boxes(cell, "met1"):
            if y1 < 0 and x1 - x0 < 0.083 / (y1 - y0):
                half = 0.0425 / (y1 - y0) + 0.005
                rect(top, "met1", x + (x0 + x1) / 2 - half, rail - base + y0, x + (x0 + x1) / 2 + half,
                     rail - base + y1)
    own = [(x0, x1) for row, _, x0, x1 in wells if row == k]
    for x0, x1 in own:
        wire(top, "met1", [(x0 - LEAD, rail), (x1, rail)], RAIL)
    first = max([first] + [x1 + SPLIT for _, x1 in own])
    if kind == "pfet":
        # One well over the rest of the row, so the devices' wells never stand closer than the well spacing.
        bottom = min(rail - base + cell.bounding_box()[0][1] for _, cell, _, base in placed)
        upper = max(rail - base + cell.bounding_box()[1][1] for _, cell, _, base in placed)
        last = max(x + cell.bounding_box()[1][0] for _, cell, x, _ in placed)
        for x0, x1 in own + [(first, last)]:
            top.add(gdstk.rectangle((x0, bottom), (x1, upper), 64, 20))
    if k == 0:
        first = res_x + rx0
        ring = min(boxes(resistor, "li"), key=lambda box: box[1])
        ring_vias(res_x + ring[0], res_x + ring[2], rail)
    wire(top, "met1", [(first, rail), (strap_x[SUPPLY[kind]], rail)], RAIL)
    via(top, strap_x[SUPPLY[kind]], rail, "met1", "met2", 2, 1)

# STUBS
# Each pin drops a via and runs on met2 to its net's track, or to the rail for the row's supply.
spans = {}
for k, (kind, placed, pins) in enumerate(rows):
    rail = rails[k]
    for net, x, dy, direction, rail_net in pins:
        y0 = rail + dy
        via(top, x, y0, "met1", "met2")
        if direction == "down" and net == rail_net:
            wire(top, "met2", [(x, y0), (x, rail)])
            via(top, x, rail, "met1", "met2")
            continue
        channel = k if direction == "down" else k + 1
        y1 = track_y[(channel, direction, net)]
        wire(top, "met2", [(x, y0), (x, y1)])
        via(top, x, y1, "met2", "met3")
        spans.setdefault((channel, direction, net), []).append(x)
spans[(0, "down", "LAG")].append(lag_x)

# TRACKS AND COLUMNS
band = snap(x_rows + (x_right - x_rows - len(COLUMNS) * COLUMN) / 2)
column_x = {net: band + j * COLUMN for j, net in enumerate(COLUMNS)}
reach = {}
for key, xs in spans.items():
    channel, direction, net = key
    y = track_y[key]
    if net in strap_x:
        xs.append(strap_x[net])
        via(top, strap_x[net], y, "met2", "met3")
    else:
        reach.setdefault(net, []).append(y)
        xs.append(column_x[net])
    wire(top, "met3", [(min(xs), y), (max(xs), y)], WIDE)
for net, ys in reach.items():
    if len(ys) > 1 or net in PORTS:
        x = column_x[net]
        wire(top, "met4", [(x, min(ys)), (x, max(ys))])
        for y in ys:
            via(top, x, y, "met3", "met4")
        if net in PORTS:
            label(top, net, "met4", x, max(ys))

print(f"{CELL}: {strap_x['VSS'] + STRAP / 2:.1f} by {height:.1f} um")
write(library, CELL)
