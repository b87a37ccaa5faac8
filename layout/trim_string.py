import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tracks import device, label, place, rect, shapes, snap, via, wire, write  # noqa: E402

import gdstk  # noqa: E402

library = gdstk.Library()
top = library.new_cell("trim_string")

# DEVICES
UNITS = device(library, "res_high_po_w0p35_l57p47_x11")
SEGMENT_LENGTHS = ["1p58", "1p56", "1p54", "1p52", "1p5", "1p48", "1p46", "1p44",
                   "1p42", "1p41", "1p39", "1p37", "1p35", "1p33", "1p31"]
STACK = [device(library, f"res_high_po_w0p35_l{length}") for length in SEGMENT_LENGTHS]
STACK.append(device(library, "res_high_po_w0p69_l1p18"))
NFET = device(library, "nfet_w0p42_l0p15_gate_bottom")
TREE_NFET = device(library, "nfet_lvt_w1p68_l0p15_gate_bottom")
INVERTER_PFET = device(library, "pfet_w0p84_l0p25_gate_top")
RAIL = device(library, "res_xhigh_po_w0p35_l57p47_x2")
HOLDUP = device(library, "nfet_w15_l5")
FEEDFORWARD = device(library, "mim_w19p5_l19p5")
SHUNT = device(library, "mim_w13p5_l13p5")

# PITCHES (um)
SHARED = 1.58    # NMOS columns, guard rings of neighbours coincide
SHARED_P = 1.68  # inverter PMOS columns, one well on the quiet rail
GAP = 0.4        # between resistor cells, implants kept apart
APART = 1.0      # between the rail's devices and the string
TRACK = 0.85     # met3 tracks, as wide as their via pads
TRACK_WIDTH = 0.5
PIN = 0.115      # via pad centre beyond the source and drain strip


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def vline(layer, x, y0, y1, width=None):
    wire(top, layer, [(x, y0), (x, y1)], width)


def hline(layer, y, x0, x1, width=None):
    wire(top, layer, [(x0, y), (x1, y)], width)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def mos(cell, x, y, gate_side):
    """Places a MOS and returns its pins on met2: left and right strips, and the gate strip on one side."""
    reference = place(top, cell, x, y)
    strips = shapes(reference, "met1")
    sides = [b for b in strips if b[2] < x or b[0] > x]
    gates = [b for b in strips if b[0] < x < b[2]]
    left = min(sides)[0] - PIN, y
    right = max(sides, key=lambda b: b[2])[2] + PIN, y
    gate = max(gates, key=lambda b: b[3]) if gate_side > 0 else min(gates, key=lambda b: b[1])
    gate = x, gate[3] if gate_side > 0 else gate[1]
    for pin in (left, right, gate):
        via(top, *pin, "met1", "met2")
    ring = [b for b in shapes(reference, "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 1]
    strips = [b for b in shapes(reference, "li") if x < b[0] and b[2] - b[0] < 0.2 and b[3] - b[1] < 2]
    strip = min(strips, default=None)
    return {"left": left, "right": right, "gate": gate, "ring": (min(ring)[0], max(ring)[2]), "source": strip}


def tracks(intervals, first, step):
    """Left-edge assignment of nets to horizontal tracks, keeping 1 um between neighbours on one track."""
    ends, rows = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: item[1]):
        row = next((i for i, end in enumerate(ends) if x0 > end + 1.0), len(ends))
        ends[row:row + 1] = [x1]
        rows[net] = first + step * row
    return rows, len(ends)


def connect(nets, rows):
    """met3 tracks with a via2 onto each met2 line: nets maps a net to the x of its lines."""
    for net, xs in nets.items():
        y = rows[net]
        hline("met3", y, min(xs), max(xs), TRACK_WIDTH)
        # Lines of one net closer than a cut pitch share one via.
        for x in sorted(set(xs)):
            if not any(0 < x - other < 0.3 for other in xs):
                via(top, x, y, "met2", "met3")


# TAP TREE
# Muxes in level order, each on two columns: column A passes in0 to out, column B passes in1 to out.
outputs = ["first", "second", "third", "FB"]
muxes = []
for level, count in enumerate([8, 4, 2, 1]):
    for index in range(count):
        inputs = ([f"tap{2 * index}", f"tap{2 * index + 1}"] if level == 0 else
                  [f"{outputs[level - 1]}{2 * index}", f"{outputs[level - 1]}{2 * index + 1}"])
        out = "FB" if level == 3 else f"{outputs[level]}{index}"
        muxes.append((level, inputs, out))
bits = [f"TRIM{b}" for b in range(4)]
complements = [f"trim{b}b" for b in range(4)]
trues = [f"trim{b}true" for b in range(4)]

# Gate drivers: the four pin inverters, then the four that give the true selects.
trim_x = [-2.0 - TRACK * (3 - b) for b in range(4)]
driver_n_x = [-0.7 + SHARED * i for i in range(8)]
driver_p_x = [-0.7 + SHARED_P * i for i in range(8)]
column_x = [14.0 + SHARED * c for c in range(2 * len(muxes))]
right_edge = column_x[-1] + size(TREE_NFET)[0] / 2
link_x = 12.65  # VSS link, between the driver well and the tree

# Rows and channels, from the bottom: VSS rail, NMOS gates, NMOS row, source-drain channel, PMOS row,
# PMOS gates, quiet rail.
sd_count = 9
y_vss = 0.0
lower_first = y_vss + 1.2
y_n = lower_first + TRACK * 7 + 1.6
sd_first = y_n + 1.6
y_p = sd_first + TRACK * (sd_count - 1) + 1.7
upper_first = y_p + 1.9
y_quiet = upper_first + TRACK * 7 + 1.2

driver_n = [mos(NFET, x, y_n, -1) for x in driver_n_x]
driver_p = [mos(INVERTER_PFET, x, y_p, +1) for x in driver_p_x]
tree = [mos(TREE_NFET, x, y_n, -1) for x in column_x]

# Nets of each line: the source-drain lines of the muxes run up from the NMOS pin to their track, those of the
# taps and FB on to the PMOS row and beyond.
sd_nets, lower_nets, upper_nets = {}, {}, {}
tap_lines, stops = {}, []
for m, (level, (in0, in1), out) in enumerate(muxes):
    a, b = 2 * m, 2 * m + 1
    for column, (left, right) in ((a, (in0, out)), (b, (out, in1))):
        for side, net in (("left", left), ("right", right)):
            x = tree[column][side][0]
            if net.startswith("tap"):
                tap_lines[net] = x
                vline("met2", x, y_n, y_p)
            elif net == "FB":
                vline("met2", x, y_n, y_p)
                sd_nets.setdefault(net, []).append(x)
            else:
                stops.append((net, x))
                sd_nets.setdefault(net, []).append(x)
    lower_nets.setdefault(complements[level], []).append(column_x[a])
    lower_nets.setdefault(trues[level], []).append(column_x[b])

# Drivers: drain on the left strip, source on the right. Pin inverters take TRIM and give trimNb, the others take
# trimNb and give trimNtrue. Their drains join on a met2 jog, off the tree's tracks.
for b in range(4):
    for column, gate, out in ((b, bits[b], complements[b]), (4 + b, complements[b], trues[b])):
        n, p = driver_n[column], driver_p[column]
        lower_nets.setdefault(out, []).append(n["left"][0])
        lower_nets.setdefault(gate, []).append(n["gate"][0])
        upper_nets.setdefault(gate, []).append(p["gate"][0])
    upper_nets.setdefault(complements[b], []).append(driver_p[b]["left"][0])
    lower_nets[bits[b]].append(trim_x[b])
    upper_nets[bits[b]].append(trim_x[b])

sd_rows, used = tracks({net: (min(xs), max(xs)) for net, xs in sd_nets.items()}, sd_first, TRACK)
assert used <= sd_count, used
lower_rows, used = tracks({net: (min(xs), max(xs)) for net, xs in lower_nets.items()}, lower_first, TRACK)
assert used <= 8, used
upper_rows, used = tracks({net: (min(xs), max(xs)) for net, xs in upper_nets.items()}, upper_first, TRACK)
assert used <= 8, used
# The lowest lower track sits farthest from the NMOS row, so the upper channel is mirrored to match.
upper_rows = {net: 2 * upper_first + TRACK * 7 - y for net, y in upper_rows.items()}

connect(sd_nets, sd_rows)
connect(lower_nets, lower_rows)
connect(upper_nets, upper_rows)
for net, x in stops:
    vline("met2", x, y_n, sd_rows[net])

# tree gate lines
for m, (level, inputs, out) in enumerate(muxes):
    for column, net in ((2 * m, complements[level]), (2 * m + 1, trues[level])):
        x, y = tree[column]["gate"]
        vline("met2", x, lower_rows[net], y)

# driver lines, trim inputs and ring contacts
for b in range(4):
    for column, gate, out in ((b, bits[b], complements[b]), (4 + b, complements[b], trues[b])):
        n, p = driver_n[column], driver_p[column]
        vline("met2", n["gate"][0], lower_rows[gate], n["gate"][1])
        vline("met2", p["gate"][0], p["gate"][1], upper_rows[gate])
        jog = (y_n + y_p) / 2
        vline("met2", n["left"][0], lower_rows[out], jog)
        hline("met2", jog, n["left"][0], p["left"][0])
        vline("met2", p["left"][0], jog, upper_rows[out] if out in upper_rows else y_p)
    vline("met2", trim_x[b], lower_rows[bits[b]], upper_rows[bits[b]])
    label(top, bits[b], "met2", trim_x[b], (y_n + y_p) / 2)
# Each driver's source strip joins its ring on li, the NMOS to VSS and the PMOS well to the quiet rail.
for n, p in zip(driver_n, driver_p):
    for pins, y in ((n, y_n), (p, y_p)):
        strip = pins["source"]
        y0 = max(strip[1], y - 0.4)
        rect(top, "li", strip[0], y0, pins["ring"][1], y0 + 0.3)
    vline("met2", n["right"][0], y_vss, y_n)
    via(top, n["right"][0], y_vss, "met2", "met3")
    vline("met2", p["right"][0], y_p, y_quiet)
    via(top, p["right"][0], y_quiet, "met2", "met3")

# rails
rail_left, rail_right = trim_x[0] - 1.0, right_edge + 1.0
hline("met3", y_vss, rail_left, rail_right, 0.8)
label(top, "VSS", "met3", rail_left + 0.5, y_vss)

# guard rings, VSS through the link line
rect(top, "li", driver_n[-1]["ring"][1] - 0.17, y_n - 0.2, tree[0]["ring"][0] + 0.17, y_n + 0.2)
vline("met2", link_x, y_vss, y_quiet)
via(top, link_x, y_vss, "met2", "met3")
via(top, link_x, y_n, "li", "met2")

# STRING
# Mirrored halves about the tap stack: D T B T B T B T B T B | stack | B T B T B T B T B T D,
# so that both halves share one centroid.
unit_w, unit_h = size(UNITS)
stack_w = max(max(size(cell)) for cell in STACK)
stack_h = sum(min(size(cell)) + GAP for cell in STACK)
tap_x = [0.0] * 16
for m in range(8):
    tap_x[2 * m] = tree[2 * m]["left"][0]
    tap_x[2 * m + 1] = tree[2 * m + 1]["right"][0]
x_stack = (tap_x[0] + tap_x[15]) / 2
y_tap_via = y_quiet + 1.4
y_bottom = y_tap_via + 2.4
y_units = y_bottom + unit_h / 2
halves = {"L": place(top, UNITS, x_stack - stack_w / 2 - GAP - unit_w / 2, y_units),
          "R": place(top, UNITS, x_stack + stack_w / 2 + GAP + unit_w / 2, y_units)}
ends = {}
for half, reference in halves.items():
    strips = sorted(shapes(reference, "met1"))
    for index in range(11):
        lower, upper = sorted(strips[2 * index:2 * index + 2], key=lambda b: b[1])
        ends[f"{half}{index}"] = centre(lower)[0], lower, upper

# levels of the jumper tracks, counted from the resistor body outward
LEVEL = 0.5


def end(unit, which, level):
    x, lower, upper = ends[unit]
    return x, (upper[1] + 0.22 + LEVEL * level) if which == "t" else (lower[3] - 0.22 - LEVEL * level)


def jumper(a, b, which, level):
    (xa, y), (xb, _) = end(a, which, level), end(b, which, level)
    for x in (xa, xb):
        via(top, x, y, "met1", "met2")
    hline("met2", y, xa, xb)


TOP_B, TOP_LONG, TOP_T = 0, 1, 2
BOTTOM_T, BOTTOM_B, BOTTOM_LONG = 0, 1, 2
for a, b in (("R9", "R7"), ("R5", "R3"), ("L3", "L5"), ("L7", "L9")):
    jumper(a, b, "t", TOP_T)
for a, b in (("R7", "R5"), ("R3", "R1"), ("L1", "L3"), ("L5", "L7")):
    jumper(a, b, "b", BOTTOM_T)
jumper("R1", "L1", "t", TOP_LONG)
for a, b in (("L8", "L6"), ("L4", "L2"), ("R8", "R6"), ("R4", "R2")):
    jumper(a, b, "t", TOP_B)
for a, b in (("L10", "L8"), ("L6", "L4"), ("R6", "R4"), ("R2", "R0")):
    jumper(a, b, "b", BOTTOM_B)
jumper("L2", "R8", "b", BOTTOM_LONG)

# Dummies and the VSS end of R_bot tie to their guard ring.
rings = {half: [b for b in shapes(reference, "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 10]
         for half, reference in halves.items()}
for unit, side in (("L0", 0), ("R10", 1), ("R0", 0)):
    ring = sorted(rings[unit[0]])[side]
    ring_x = (ring[0] + ring[2]) / 2
    for which in ("t", "b") if unit != "R0" else ("t",):
        x, y = end(unit, which, TOP_T if which == "t" else BOTTOM_T)
        hline("met1", y, x, ring_x, 0.23)
        via(top, ring_x, y, "li", "met1")

# TAP STACK
# Horizontal segments from tap0 at the bottom to the offset unit on top. Even taps join on the left,
# odd taps on the right.
stack_y, y = [], y_bottom + 3.4
for cell in STACK:
    height = min(size(cell))
    stack_y.append(y + height / 2)
    y += height + GAP
stack_ends = []
for cell, y in zip(STACK, stack_y):
    reference = place(top, cell, x_stack, y, rotation=1.5707963267948966)
    stack_ends.append(sorted(shapes(reference, "met1")))
    ring = shapes(reference, "li")
    outer = {"L": min(b[0] for b in ring), "R": max(b[2] for b in ring)}
    for half in ("L", "R"):
        side = sorted(rings[half])[1 if half == "L" else 0]
        x0, x1 = (side[0], outer["L"] + 0.17) if half == "L" else (outer["R"] - 0.17, side[2])
        rect(top, "li", x0, y - 0.2, x1, y + 0.2)

join_x = {"left": x_stack - 1.6, "right": x_stack + 1.6}
tap_point = {}
for k in range(1, 16):
    side = "right" if k % 2 else "left"
    x = join_x[side]
    y0, y1 = stack_y[k - 1], stack_y[k]
    vline("met1", x, y0, y1, 0.25)
    for y in (y0, y1):
        via(top, x, y, "met1", "met2")
    tap_point[f"tap{k}"] = x, (y0 + y1) / 2
    via(top, x, (y0 + y1) / 2, "met1", "met2")

# tap0 from the end of R_top, and R_bot's first unit from the offset
x, y = end("L9", "b", BOTTOM_T)
via(top, x, y, "met1", "met2")
hline("met2", y, x, join_x["left"])
vline("met2", join_x["left"], y, stack_y[0])
via(top, join_x["left"], stack_y[0], "met1", "met2")
tap_point["tap0"] = join_x["left"], stack_y[0]
x, y = end("L10", "t", TOP_B)
via(top, x, y, "met1", "met2")
via(top, join_x["left"], stack_y[15], "met1", "met2")
vline("met2", join_x["left"], stack_y[15], y)
hline("met2", y, x, join_x["left"])

# Each tap climbs to met3, runs to its column and descends on met4, then on met2 to its tree input.
# The columns sit beside the inputs, which come in pairs 0.68 um apart, to keep the met4 pitch even.
for k in range(16):
    x, y = tap_point[f"tap{k}"]
    column = tap_x[k] + (0.34 if k % 2 == 0 else -0.34)
    via(top, x, y, "met2", "met3")
    hline("met3", y, x, column)
    via(top, column, y, "met3", "met4")
    vline("met4", column, y_tap_via, y)
    via(top, column, y_tap_via, "met2", "met4")
    hline("met2", y_tap_via, column, tap_x[k], 0.37)
    vline("met2", tap_x[k], y_p, y_tap_via)

# CAPACITORS
# Rotated so that each bottom-plate strip faces the string. Shunt below, feed-forward above, right edges aligned so
# that the FB column lands on both top plates.
string_right = halves["R"].bounding_box()[1][0]
x_vout = string_right + 1.2
cap_left = string_right + 3.0
shunt_w, shunt_h = size(SHUNT)
ff_w, ff_h = size(FEEDFORWARD)
shunt = place(top, SHUNT, cap_left + ff_w - shunt_w / 2, y_bottom + shunt_h / 2, rotation=3.141592653589793)
feedforward = place(top, FEEDFORWARD, cap_left + ff_w / 2, y_bottom + shunt_h + 2.0 + ff_h / 2,
                    rotation=3.141592653589793)


def plates(reference):
    met4 = sorted(shapes(reference, "met4"))
    return met4[1], met4[0]


shunt_top, shunt_bottom = plates(shunt)
ff_top, ff_bottom = plates(feedforward)

# FB from the last mux up to both top plates
fb_x = tree[-2]["right"][0]
fb_via = y_bottom - 2.0
vline("met2", fb_x, y_p, fb_via)
via(top, fb_x, fb_via, "met2", "met4")
vline("met4", fb_x, fb_via, shunt_top[1] + 0.3, 0.5)
vline("met4", fb_x, shunt_top[3] - 0.3, ff_top[1] + 0.3, 0.5)
label(top, "FB", "met2", fb_x, (y_p + fb_via) / 2)

# VOUT from the end of R_top to the feed-forward bottom plate
x, y = end("R9", "b", BOTTOM_T)
via(top, x, y, "met1", "met2")
hline("met2", y, x, x_vout)
via(top, x_vout, y, "met2", "met3")
plate_y = centre(ff_bottom)[1]
vline("met3", x_vout, y, plate_y, 0.5)
via(top, x_vout, plate_y, "met3", "met4")
hline("met4", plate_y, x_vout, centre(ff_bottom)[0], 0.5)
label(top, "VOUT", "met3", x_vout, (y + plate_y) / 2)

# VSS from the string's guard ring to the shunt bottom plate
ring = sorted(rings["R"])[1]
plate_y = centre(shunt_bottom)[1]
via(top, (ring[0] + ring[2]) / 2, plate_y, "li", "met4")
hline("met4", plate_y, (ring[0] + ring[2]) / 2, centre(shunt_bottom)[0], 0.5)

# the tree's VSS link ends on the string's guard ring
ring = min(b for b in shapes(halves["L"], "li") if b[3] - b[1] < 0.2)
via(top, link_x, (ring[1] + ring[3]) / 2, "li", "met2")
vline("met2", link_x, y_quiet, (ring[1] + ring[3]) / 2)

# QUIET RAIL
# The rail's resistor and capacitors stand west of the string. VIN enters only at the resistor's far unit, so no VIN
# metal comes near the tree, the taps or FB.
string_left = halves["L"].bounding_box()[0][0]
rail_w = size(RAIL)[0]
x_rail = string_left - APART - rail_w / 2
rail = place(top, RAIL, x_rail, y_units)
rail_ends = sorted(shapes(rail, "met1"), key=lambda b: (b[1], b[0]))
vin_end, quiet_end = rail_ends[0], rail_ends[1]
top_ends = rail_ends[2:]
rect(top, "met1", min(b[0] for b in top_ends), top_ends[0][1], max(b[2] for b in top_ends), top_ends[0][3])

holdup_w, holdup_h = size(HOLDUP)
x_holdup = x_rail - rail_w / 2 - APART - holdup_w / 2
pitch = holdup_h - 0.42
holdups = [place(top, HOLDUP, x_holdup, y_bottom + holdup_h / 2 + k * pitch) for k in range(2)]

# Each capacitor's source and drain strips join its ring, and the rings join the rail's and the string's, which
# the link line ties to VSS.
for reference in holdups:
    uprights = sorted(b for b in shapes(reference, "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 10)
    ring, strips = [uprights[0], uprights[-1]], uprights[1:-1]
    y0, y1 = reference.origin[1] - 6.0, reference.origin[1] + 6.0
    rect(top, "li", ring[0][0], y0, strips[0][2], y1)
    rect(top, "li", strips[-1][0], y0, ring[-1][2], y1)
rail_ring = sorted(b for b in shapes(rail, "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 10)
string_ring = sorted(b for b in shapes(halves["L"], "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 10)
holdup_ring = sorted(b for b in shapes(holdups[0], "li") if b[2] - b[0] < 0.2 and b[3] - b[1] > 10)
y = holdups[0].origin[1]
rect(top, "li", holdup_ring[-1][0], y - 0.2, rail_ring[0][2], y + 0.2)
rect(top, "li", rail_ring[-1][0], y - 0.2, string_ring[0][2], y + 0.2)

# The capacitors' gate line comes down to the rail midway between two of the drivers' source lines, whose vias sit
# on the same rail.
sources = sorted(p["right"][0] for p in driver_p)
x_gate = snap(next((a + b) / 2 for a, b in zip(sources, sources[1:]) if b > x_holdup))
gate_y = []
for reference in holdups:
    bars = [b for b in shapes(reference, "met1") if b[0] < x_gate < b[2]]
    bar = min(bars, key=lambda b: b[1])
    gate_y.append(centre(bar)[1])
    via(top, x_gate, centre(bar)[1], "met1", "met2")
vline("met2", x_gate, y_quiet, max(gate_y))
via(top, x_gate, y_quiet, "met2", "met3")

# The quiet end meets the nearest driver source line at its via on the rail. VIN runs out to the west edge.
y_vin = y_tap_via
x_quiet = snap(centre(quiet_end)[0])
x_source = min(sources, key=lambda x: abs(x - x_quiet))
y_end = snap(centre(quiet_end)[1])
via(top, x_quiet, y_end, "met1", "met2")
vline("met2", x_quiet, y_quiet + 0.9, y_end)
hline("met2", y_quiet + 0.9, x_quiet, x_source)
vline("met2", x_source, y_quiet, y_quiet + 0.9)
x_vin = snap(centre(vin_end)[0])
via(top, x_vin, y_end, "met1", "met2")
vline("met2", x_vin, y_vin, y_end)
via(top, x_vin, y_vin, "met2", "met3")
hline("met3", y_vin, rail_left, x_vin, TRACK_WIDTH)
label(top, "VIN", "met3", rail_left + 0.5, y_vin)

quiet_xs = sources + [x_gate]
hline("met3", y_quiet, min(quiet_xs) - 0.25, max(quiet_xs) + 0.25, 0.8)

write(library, "trim_string")
