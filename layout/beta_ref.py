import math

import gdstk

import tracks
from tracks import device, label, place, rect, shapes, snap, wire, write

library = gdstk.Library()
top = library.new_cell("beta_ref")

RING = 0.085  # half the ring's li width
IMPLANT = 0.125  # implant beyond the ring
MARGIN = 0.5
GAP = 0.5  # between rings that are not shared
JOG = 0.65  # S/D risers of L 0.5 devices step out to this offset above the device
TRACK = 0.9  # met3 track pitch in a channel
COLUMN = 1.0  # met4 column pitch


def via(x, y, lower, upper):
    # centred on the grid, so that every cut keeps its drawn size
    tracks.via(top, snap(x), snap(y), lower, upper)


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def pins(reference):
    """Centres of a MOS's met1 strips (left and right diffusion, top and bottom gate) and its ring's li box."""
    boxes = shapes(reference, "met1")
    centre = [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in boxes]
    li = shapes(reference, "li")
    left = min(range(4), key=lambda i: centre[i][0])
    right = max(range(4), key=lambda i: centre[i][0])
    return {
        "left": centre[left], "right": centre[right],
        "left_top": boxes[left][3], "right_top": boxes[right][3],
        "bottom": min(centre, key=lambda c: c[1]), "top": max(centre, key=lambda c: c[1]),
        "ring": (min(b[0] for b in li), min(b[1] for b in li), max(b[2] for b in li), max(b[3] for b in li)),
    }


# DEVICES
# Each entry: instance, cell, left strip, right strip, gate. "tie" joins a source to the ring beside it,
# "bridge" joins a strip to the facing strip of the next device on met1, and a gate of the left strip's net
# is joined to that strip (a diode).
CORE = "nfet_w4_l4"
CASCODE_N = "nfet_lvt_w4_l1"
MIRROR = "pfet_lvt_w1_l8"
CASCODE_P = "pfet_lvt_w8_l0p5"
SWITCH_N = "nfet_w0p42_l0p5"
SWITCH_P = "pfet_w0p42_l0p5"
HOLD_N = "nfet_w0p42_l4"
HOLD_P = "pfet_lvt_w0p42_l4"
INJECT = "nfet_w0p42_l1"
CLEAR = "nfet_w1_l1"

# rows bottom to top, each with its ring's net; a None entry leaves a gap instead of a shared ring
ROWS = [
    ("VSS", [  # output copy, then K = 4 units around xn1
        ("xnout", CORE, "nout", "tie", "ngate"),
        ("xn2a", CORE, "ncore", "degeneration", "ngate"),
        ("xn2b", CORE, "ncore", "degeneration", "ngate"),
        ("xn1", CORE, "ndiode", "tie", "ngate"),
        ("xn2c", CORE, "ncore", "degeneration", "ngate"),
        ("xn2d", CORE, "ncore", "degeneration", "ngate"),
    ]),
    ("VSS", [  # NMOS cascodes over their devices
        ("xncout", CASCODE_N, "IBIAS", "nout", "ngate"),
        ("xnc2a", CASCODE_N, "pgate", "ncore", "ngate"),
        ("xnc2b", CASCODE_N, "pgate", "ncore", "ngate"),
        ("xnc1", CASCODE_N, "ngate", "ndiode", "ngate"),
        ("xnc2c", CASCODE_N, "pgate", "ncore", "ngate"),
        ("xnc2d", CASCODE_N, "pgate", "ncore", "ngate"),
    ]),
    ("VSS", [  # clamps, local inverter, latch and injector
        ("xclampn", SWITCH_N, "ngate", "bridge", "ENB"),
        ("xclampnlocal", SWITCH_N, "clampsource", "tie", "disable"),
        ("xdisablen", SWITCH_N, "disable", "tie", "EN"),
        ("xsetn", SWITCH_N, "tie", "running", "disable"),
        ("xswitch", SWITCH_N, "tie", "bridge", "EN"),
        ("xinject", INJECT, "injectsource", "pgate", "inject"),
        ("xholdn", HOLD_N, "running", "tie", "inject"),
        None,
        ("xclearn", CLEAR, "inject", "tie", "ngate"),
    ]),
    ("VIN", [  # mirror interdigitated, then the latch's copy
        ("xp3a", MIRROR, "pdiode", "tie", "pgate"),
        ("xp4a", MIRROR, "pcore", "tie", "pgate"),
        ("xp4b", MIRROR, "pcore", "tie", "pgate"),
        ("xp3b", MIRROR, "pdiode", "tie", "pgate"),
        ("xclearp", MIRROR, "running", "tie", "pgate"),
    ]),
    ("VIN", [  # PMOS cascodes, clamp, local inverter and latch
        ("xpc3", CASCODE_P, "ngate", "pdiode", "pgate"),
        ("xpc4", CASCODE_P, "pgate", "pcore", "pgate"),
        ("xclampp", SWITCH_P, "pgate", "tie", "EN"),
        ("xdisablep", SWITCH_P, "tie", "disable", "EN"),
        ("xsetp", SWITCH_P, "inject", "tie", "EN"),
        ("xholdp", HOLD_P, "tie", "inject", "running"),
    ]),
]
PORTS = ["VIN", "VSS", "EN", "ENB", "IBIAS"]
SHORT = (SWITCH_N, SWITCH_P, CASCODE_P)  # L 0.5, whose strips sit too close to the gate's riser

resistor = device(library, "res_high_po_w0p69_l56_x6")
capacitor = device(library, "mim_w5_l5")
res_short, res_long = size(resistor)  # laid on its side

# LEFT COLUMNS (met4, vertical)
x_degeneration = MARGIN + 0.5
x_vin = x_degeneration + COLUMN
x_vss = x_vin + COLUMN
x_rows = x_vss + 1.5

# DEGENERATION RESISTOR
# pads bottom to top at each end, strips 1 and 6 the dummies
x_resistor = x_rows + res_long / 2
y_resistor = MARGIN + res_short / 2
res = place(top, resistor, x_resistor, y_resistor, rotation=math.pi / 2)
pads = shapes(res, "met1")
left = sorted([p for p in pads if p[0] < x_resistor], key=lambda p: p[1])
right = sorted([p for p in pads if p[0] > x_resistor], key=lambda p: p[1])
ring_bottom = y_resistor - res_short / 2 + IMPLANT + RING
vss_rail = y_resistor + res_short / 2 - IMPLANT - RING


def bridge_pads(a, b):
    rect(top, "met1", max(a[0], b[0]), min(a[1], b[1]), min(a[2], b[2]), max(a[3], b[3]))


bridge_pads(right[1], right[2])  # segment1
bridge_pads(left[2], left[3])  # segment2
bridge_pads(right[3], right[4])  # segment3
bridge_pads(left[4], left[5])  # xr4 to VSS
for end in (left, right):
    x_end = (end[0][0] + end[0][2]) / 2
    via(x_end, ring_bottom, "li", "met1")
    rect(top, "met1", end[0][0], ring_bottom, end[0][2], end[0][3])
    via(x_end, vss_rail, "li", "met2")
    rect(top, "met1", end[5][0], end[5][1], end[5][2], vss_rail)
for x in range(8, int(res_long) - 4, 8):
    via(x_rows + x, vss_rail, "li", "met2")
wire(top, "met2", [(x_vss, vss_rail), (x_rows + res_long, vss_rail)])
via(x_vss, vss_rail, "met2", "met4")
x_pad = (left[1][0] + left[1][2]) / 2
y_degeneration = (left[1][1] + left[1][3]) / 2
via(x_pad, y_degeneration, "met1", "met3")
wire(top, "met3", [(x_pad, y_degeneration), (x_degeneration, y_degeneration)])
via(x_degeneration, y_degeneration, "met3", "met4")

# PLACEMENT
# Cells of one kind share their ring, so neighbours overlap by one ring width and its implant.
placed = []  # (row index, name, reference, left, right, gate, cell)
row_top = []
row_centre = []
y_bottom = y_resistor + res_short / 2 + 1.5
for index, (ring_net, row) in enumerate(ROWS):
    height = max(size(device(library, entry[1]))[1] for entry in row if entry)
    y = y_bottom + height / 2
    x = x_rows
    previous = None
    for entry in row:
        if entry is None:
            x += GAP
            previous = None
            continue
        name, cell_name, left_net, right_net, gate_net = entry
        cell = device(library, cell_name)
        width, _ = size(cell)
        if previous is not None:
            x -= 2 * IMPLANT + 2 * RING
        reference = place(top, cell, x + width / 2, y)
        placed.append((index, name, reference, left_net, right_net, gate_net, cell_name))
        x += width
        previous = cell
    row_top.append(y + height / 2)
    row_centre.append(y)
    y_bottom = y + height / 2  # the channel above is added below, once its tracks are known
    ROWS[index] = (ring_net, row, y_bottom)
    # room for the channel; set from the count of nets, with one spare
    nets = {n for e in placed if e[0] == index for n in e[3:6]} - {"tie", "bridge", "clampsource", "injectsource"}
    y_bottom += 0.9 + TRACK * (len(nets) + 1)

# PINS
# Every pin rises on met2 from its strip into the channel above its row, where each net has a met3 track.
risers = {}  # (row, net) -> list of met2 paths from the pin


def riser(row, net, path):
    risers.setdefault((row, net), []).append(path)


tie_contacts = []
for index, name, reference, left_net, right_net, gate_net, cell_name in placed:
    p = pins(reference)
    short = cell_name in SHORT
    ring = p["ring"]

    # bridges and ties on met1
    if right_net == "bridge":
        following = next(e for e in placed if e[0] == index and e[2] is not reference
                         and pins(e[2])["left"][0] > p["right"][0] and pins(e[2])["left"][0] - p["right"][0] < 3)
        x_next, _ = pins(following[2])["left"]
        wire(top, "met1", [p["right"], (x_next, p["right"][1])], 0.23)
    for side, net in (("left", left_net), ("right", right_net)):
        if net == "tie":
            x, y = p[side]
            ring_x = ring[0] + RING if side == "left" else ring[2] - RING
            # Two ties on one shared ring segment take one contact, since overlapping cuts make a long mcon.
            if not any(abs(ring_x - a) < 0.5 and abs(y - b) < 0.5 for a, b in tie_contacts):
                via(ring_x, y, "li", "met1")
                tie_contacts.append((ring_x, y))
            wire(top, "met1", [(x, y), (ring_x, y)], 0.23)

    # diode: gate joined to the left strip
    if gate_net == left_net:
        x_strip = p["left"][0]
        rect(top, "met1", x_strip - 0.115, p["left"][1], x_strip + 0.115, p["top"][1])
        rect(top, "met1", x_strip, p["top"][1] - 0.115, p["top"][0], p["top"][1] + 0.115)

    # S/D pins
    # A short device's S/D risers step out above the device, clear of the gate's riser between them.
    free = {"left": left_net not in ("tie", "bridge", "clampsource", "injectsource"),
            "right": right_net not in ("tie", "bridge", "clampsource", "injectsource")}
    y_above = ring[3] + RING + 0.3
    for side, net in (("left", left_net), ("right", right_net)):
        if not free[side]:
            continue
        x, _ = p[side]
        y_pin = p[side + "_top"] - 0.16
        via(x, y_pin, "met1", "met2")
        path = [(x, y_pin)]
        if short:
            x_out = x - (JOG - 0.395) if side == "left" else x + (JOG - 0.395)
            path += [(x, y_above), (x_out, y_above)]
        riser(index, net, path)

    # gate pin, off the top strip
    if gate_net != left_net:
        x, y = p["top"]
        if short:
            y += 0.04
        via(x, y, "met1", "met2")
        riser(index, gate_net, [(x, y)])

# RING TIES
# Each row's ring, and each ring standing alone, joins its rail column on met3 at the row's centre.
ring_ties = {}
for index, (ring_net, row, _) in enumerate(ROWS):
    y = row_centre[index]
    starts = []
    previous = None
    for entry in row:
        if entry is None:
            previous = None
            continue
        reference = next(e[2] for e in placed if e[1] == entry[0])
        if previous is None:
            starts.append(pins(reference)["ring"][0] + RING)
        previous = reference
    for x in starts:
        via(x, y, "li", "met3")
    x_rail = x_vss if ring_net == "VSS" else x_vin
    ring_ties[index] = (x_rail, y, max(starts))
    wire(top, "met3", [(x_rail, y), (max(starts), y)])
    via(x_rail, y, "met3", "met4")

# CHANNELS (met3 tracks, horizontal)
# Nets used in more than one channel, and the ports, get a met4 column at the right.
channel_nets = {}
for (index, net) in risers:
    channel_nets.setdefault(index, []).append(net)
spread = {}
for index, nets in channel_nets.items():
    for net in nets:
        spread.setdefault(net, set()).add(index)
x_right = max(pins(e[2])["ring"][2] for e in placed) + 1.5
columns = {"VSS": x_vss, "VIN": x_vin, "degeneration": x_degeneration}
order = sorted(net for net in spread if (len(spread[net]) > 1 or net in PORTS) and net not in columns)
order.remove("running")
order.append("running")  # rightmost, beside the latch capacitor
for number, net in enumerate(order):
    columns[net] = x_right + COLUMN * number

column_span = {}
for index in sorted(channel_nets):
    base = row_top[index] + 0.9
    for number, net in enumerate(sorted(channel_nets[index])):
        y = base + TRACK * number
        xs = [path[-1][0] for path in risers[(index, net)]]
        for path in risers[(index, net)]:
            x = path[-1][0]
            wire(top, "met2", path + [(x, y)])
            via(x, y, "met2", "met3")
        if net in columns:
            x_column = columns[net]
            wire(top, "met3", [(min(xs + [x_column]), y), (max(xs + [x_column]), y)])
            via(x_column, y, "met3", "met4")
            column_span.setdefault(net, []).append(y)
        else:
            wire(top, "met3", [(min(xs), y), (max(xs), y)])

# rail columns also reach the ring ties and the resistor
for index, (x_rail, y, _) in ring_ties.items():
    column_span.setdefault("VSS" if x_rail == x_vss else "VIN", []).append(y)
column_span.setdefault("VSS", []).append(vss_rail)
column_span.setdefault("degeneration", []).append(y_degeneration)

# LATCH CAPACITOR
# Top plate out on met4 to the running column, bottom plate up on met3 into the clamp row's VSS line,
# which stays 1.34 um from the plate.
x_capacitor = columns["running"] + 5.0
latch_row = 2
y_capacitor = row_centre[latch_row] - 5.0
place(top, capacitor, x_capacitor, y_capacitor)
x_plate = x_capacitor - 3.035
wire(top, "met4", [(columns["running"], y_capacitor), (x_plate + 0.5, y_capacitor)], 0.5)
column_span["running"].append(y_capacitor)
wire(top, "met3", [(x_capacitor, y_capacitor + 2.45), (x_capacitor, row_centre[latch_row])], 0.5)
wire(top, "met3", [(ring_ties[latch_row][2], row_centre[latch_row]), (x_capacitor, row_centre[latch_row])])

for net, ys in column_span.items():
    x = columns[net]
    wire(top, "met4", [(x, min(ys)), (x, max(ys))])

# PORTS
for net in PORTS:
    label(top, net, "met4", columns[net], max(column_span[net]))

write(library, "beta_ref")
