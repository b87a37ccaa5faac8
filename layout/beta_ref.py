import math

import gdstk

import tracks
from tracks import device, label, place, rect, shapes, snap, wire, write

library = gdstk.Library()
top = library.new_cell("beta_ref")

core = device(library, "nfet_w4_l4")
mirror = device(library, "pfet_lvt_w1_l4")
clamp_n = device(library, "nfet_w0p42_l0p5")
clamp_p = device(library, "pfet_w0p42_l0p5")
sense_n = device(library, "nfet_w1_l1")
inject_n = device(library, "nfet_w0p42_l1")
resistor = device(library, "res_high_po_w0p69_l60_x6")
kick = device(library, "mim_w5_l5")

RING = 0.085  # half the ring's li width
IMPLANT = 0.125  # implant beyond the ring
MARGIN = 0.5
GAP = 0.5  # between the small devices


def via(x, y, lower, upper):
    # centred on the grid, so that every cut keeps its drawn size
    tracks.via(top, snap(x), snap(y), lower, upper)


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def pins(reference):
    """Centres of a MOS's met1 strips (left and right diffusion, top and bottom gate) and its ring's li box."""
    centre = [((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in shapes(reference, "met1")]
    li = shapes(reference, "li")
    return {
        "left": min(centre), "right": max(centre),
        "bottom": min(centre, key=lambda c: c[1]), "top": max(centre, key=lambda c: c[1]),
        "ring": (min(b[0] for b in li), min(b[1] for b in li), max(b[2] for b in li), max(b[3] for b in li)),
    }


def tie(reference, side):
    """A diffusion strip joined on met1 to the ring beside it."""
    p = pins(reference)
    x, y = p[side]
    ring = p["ring"][0] + RING if side == "left" else p["ring"][2] - RING
    via(ring, y, "li", "met1")
    wire(top, "met1", [(x, y), (ring, y)], 0.23)


def dummy(reference, upper="met1"):
    """Both diffusion strips and the gate joined over the top gate strip and tied to the top ring."""
    p = pins(reference)
    (x_left, y), (x_right, _), (x_gate, y_gate) = p["left"], p["right"], p["top"]
    ring = p["ring"][3] - RING
    rect(top, "met1", x_left - 0.115, y, x_right + 0.115, y_gate + 0.115)
    wire(top, "met1", [(x_gate, y_gate), (x_gate, ring)], 0.29)
    via(x_gate, ring, "li", upper)


def diode(reference):
    """Left diffusion strip joined to the top gate strip."""
    p = pins(reference)
    rect(top, "met1", p["left"][0] - 0.115, p["left"][1], p["left"][0] + 0.2, p["top"][1] + 0.115)


def gate(reference, side, shift=0.0):
    """Via on a gate strip, moved out where an L 0.5 device's pad would come near its diffusion strips."""
    x, y = pins(reference)[side]
    y += shift if side == "top" else -shift
    via(x, y, "met1", "met2")
    return x, y


def riser(x, y, reach, bus):
    """A met2 stub from a pin to reach, then a met3 column to a met2 bus."""
    wire(top, "met2", [(x, y), (x, reach)])
    via(x, reach, "met2", "met3")
    wire(top, "met3", [(x, reach), (x, bus)])
    via(x, bus, "met2", "met3")


def column_via(x, ys):
    for y in ys:
        via(x, y, "met2", "met3")
    wire(top, "met3", [(x, min(ys)), (x, max(ys))])


# PLACEMENT
# Cells of one kind share their ring, so the pitch is the ring's outer width less one ring width.
core_w, core_h = size(core)
mirror_w, mirror_h = size(mirror)
res_short, res_long = size(resistor)  # laid on its side
pitch = core_w - 2 * IMPLANT - 2 * RING
row_pitch = core_h - 2 * IMPLANT - 2 * RING

y_resistor = MARGIN + res_short / 2
x_resistor = MARGIN + res_long / 2
y_b = MARGIN + res_short + 1.0 + core_h / 2
y_a = y_b + row_pitch
y_p = y_a + core_h / 2 + 1.5 + mirror_h / 2
x_core = [MARGIN + core_w / 2 + pitch * i for i in range(7)]
centre = x_core[3]
x_mirror = [centre + (i - 2.5) * pitch for i in range(6)]

# degeneration: dummy, four units, dummy
res = place(top, resistor, x_resistor, y_resistor, rotation=math.pi / 2)
# row A: dummy, K K, xn1, K K, dummy; row B: dummy, xnout, dummy under xn1
row_a = [place(top, core, x, y_a) for x in x_core]
row_b = [place(top, core, x, y_b) for x in x_core[2:5]]
# mirror: dummy, xp3 xp4 xp4 xp3, dummy, each side two units
row_p = [place(top, mirror, x, y_p) for x in x_mirror]

# COLUMNS (met3, vertical)
x_row_end = x_core[6] + core_w / 2
column = {"vss": x_core[0], "degeneration": 1.8, "ibias": 13.0, "ngate": x_row_end + 0.9, "pgate": x_row_end + 1.9}

# small devices beside the core: xclampn, xsense, xhold, xinject, xswitch, then the kick capacitor
y_small = y_a - 2.0
small = []
x = column["pgate"] + 2.7
for cell in [clamp_n, sense_n, clamp_n, inject_n, clamp_n]:
    w, _ = size(cell)
    small.append(place(top, cell, x + w / 2, y_small))
    x += w + GAP
xclampn, xsense, xhold, xinject, xswitch = small
x_clampp = pins(xclampn)["top"][0]
xclampp = place(top, clamp_p, x_clampp, y_p)
# The sense column clears xswitch and keeps 1.34 um from the MIM.
column["sense"] = x - GAP + 0.15
x_kick, y_kick = column["sense"] + 4.9, y_small
place(top, kick, x_kick, y_kick)

# TRACKS (met2, horizontal)
track = {
    "vss_rail": y_resistor + res_short / 2 - IMPLANT - RING,
    "vss_ring_a": pins(row_a[0])["ring"][3] - RING,
    "ngate_a": pins(row_a[3])["top"][1],
    "pgate_a": y_a + 1.0,
    "vss_a": y_a,
    "degeneration_a": y_a - 1.0,
    "ibias_b": y_b + 0.8,
    "vss_b": y_b - 0.8,
    "vin_p": pins(row_p[0])["ring"][3] - RING,
    "pgate_p": pins(row_p[1])["top"][1],
    "ngate_p": y_p,
    "pgate_clampp": y_p,
    "enb": y_small + 2.6,
    "sense": y_small + 3.3,
    "en": y_small + 5.0,
    "ngate_small": y_small - 2.3,
    "pgate_small": y_small - 3.0,
}
reach = 1.3  # pin stubs clear the small devices' rings

# DEGENERATION RESISTOR
# pads bottom to top at each end, strips 1 and 6 the dummies
pads = shapes(res, "met1")
left = sorted([p for p in pads if p[0] < x_resistor], key=lambda p: p[1])
right = sorted([p for p in pads if p[0] > x_resistor], key=lambda p: p[1])
ring_bottom = y_resistor - res_short / 2 + IMPLANT + RING


def bridge(a, b):
    rect(top, "met1", max(a[0], b[0]), min(a[1], b[1]), min(a[2], b[2]), max(a[3], b[3]))


bridge(right[1], right[2])  # segment1
bridge(left[2], left[3])  # segment2
bridge(right[3], right[4])  # segment3
bridge(left[4], left[5])  # xr4 to VSS
for end in (left, right):
    x_end = (end[0][0] + end[0][2]) / 2
    via(x_end, ring_bottom, "li", "met1")
    rect(top, "met1", end[0][0], ring_bottom, end[0][2], end[0][3])
    via(x_end, track["vss_rail"], "li", "met2")
    rect(top, "met1", end[5][0], end[5][1], end[5][2], track["vss_rail"])
for x in range(8, int(res_long) - 4, 8):
    via(MARGIN + x, track["vss_rail"], "li", "met2")
wire(top, "met2", [(MARGIN, track["vss_rail"]), (x_kick + 3.4, track["vss_rail"])])
y_degeneration = (left[1][1] + left[1][3]) / 2
via(column["degeneration"], y_degeneration, "met1", "met3")
wire(top, "met3", [(column["degeneration"], y_degeneration), (column["degeneration"], track["degeneration_a"])])
via(column["degeneration"], track["degeneration_a"], "met2", "met3")

# ROW A
n1 = pins(row_a[3])
dummy(row_a[0], "met2")
dummy(row_a[6], "met2")
for reference in row_a[1:6]:
    p = pins(reference)
    via(p["top"][0], track["vss_ring_a"], "li", "met2")
    via(p["top"][0], track["ngate_a"], "met1", "met2")
for reference in row_a[1:3] + row_a[4:6]:
    p = pins(reference)
    via(p["left"][0], track["pgate_a"], "met1", "met2")
    via(p["right"][0], track["degeneration_a"], "met1", "met2")
diode(row_a[3])
via(n1["right"][0], track["vss_a"], "met1", "met2")
wire(top, "met2", [(column["vss"], track["vss_ring_a"]), (x_core[6], track["vss_ring_a"])])
wire(top, "met2", [(x_core[1], track["ngate_a"]), (pins(xsense)["top"][0], track["ngate_a"])])
wire(top, "met2", [(pins(row_a[1])["left"][0], track["pgate_a"]), (column["pgate"], track["pgate_a"])])
wire(top, "met2", [(column["vss"], track["vss_a"]), (n1["right"][0], track["vss_a"])])
wire(top, "met2", [(column["degeneration"], track["degeneration_a"]),
                   (pins(row_a[5])["right"][0], track["degeneration_a"])])

# ROW B
nout = pins(row_b[1])
dummy(row_b[0])
dummy(row_b[2])
via(*nout["top"], "met1", "met2")
via(*n1["bottom"], "met1", "met2")
wire(top, "met2", [nout["top"], n1["bottom"]])
via(nout["left"][0], track["ibias_b"], "met1", "met2")
via(nout["right"][0], track["vss_b"], "met1", "met2")
wire(top, "met2", [(nout["left"][0], track["ibias_b"]), (column["ibias"], track["ibias_b"])])
wire(top, "met2", [(column["vss"], track["vss_b"]), (nout["right"][0], track["vss_b"])])
via(column["ibias"], track["ibias_b"], "met2", "met3")
wire(top, "met3", [(column["ibias"], track["ibias_b"]), (column["ibias"], MARGIN + 0.5)])
column_via(column["vss"], [track["vss_rail"], track["vss_b"], track["vss_a"], track["vss_ring_a"]])

# MIRROR
dummy(row_p[0], "met2")
dummy(row_p[5], "met2")
for reference in row_p[1:5]:
    p = pins(reference)
    via(p["top"][0], track["vin_p"], "li", "met2")
    via(p["top"][0], track["pgate_p"], "met1", "met2")
    tie(reference, "right")
for reference in (row_p[1], row_p[4]):
    via(pins(reference)["left"][0], track["ngate_p"], "met1", "met2")
for reference in (row_p[2], row_p[3]):
    diode(reference)
wire(top, "met2", [(x_mirror[0], track["vin_p"]), (x_clampp, track["vin_p"])])
wire(top, "met2", [(pins(row_p[1])["top"][0], track["pgate_p"]), (column["pgate"], track["pgate_p"])])
wire(top, "met2", [(pins(row_p[1])["left"][0], track["ngate_p"]), (column["ngate"], track["ngate_p"])])
column_via(column["ngate"], [track["ngate_small"], track["ngate_a"], track["ngate_p"]])
column_via(column["pgate"], [track["pgate_small"], track["pgate_a"], track["pgate_clampp"], track["pgate_p"]])

# SMALL DEVICES
# Grounded sources join the ring beside them, and each ring drops to the rail from its corner.
for reference, side in ((xclampn, "left"), (xsense, "left"), (xhold, "right"), (xswitch, "right")):
    tie(reference, side)
for reference, side in ((xclampn, 0), (xsense, 0), (xhold, 2), (xinject, 2), (xswitch, 2)):
    ring = pins(reference)["ring"]
    x, y = ring[side] + (RING if side == 0 else -RING), ring[1] + RING
    via(x, y, "li", "met3")
    wire(top, "met3", [(x, y), (x, track["vss_rail"])])
    via(x, track["vss_rail"], "met2", "met3")

# xclampn: gate ENB, drain ngate
x, y = gate(xclampn, "top", 0.04)
riser(x, y, y_small + reach, track["enb"])
x, y = pins(xclampn)["right"]
via(x, y, "met1", "met3")
wire(top, "met3", [(x, y), (x, track["ngate_small"])])
via(x, track["ngate_small"], "met2", "met3")
wire(top, "met2", [(column["ngate"], track["ngate_small"]), (x, track["ngate_small"])])

# xsense: gate ngate, drain sense with xhold's
x, y = gate(xsense, "top")
riser(x, y, y_small + reach + 0.3, track["ngate_a"])
x_s, y_s = pins(xsense)["right"]
x_h, _ = pins(xhold)["left"]
via(x_s, y_s, "met1", "met2")
via(x_h, y_s, "met1", "met2")
wire(top, "met2", [(x_s, y_s), (x_h, y_s)])
x_sense = (x_s + x_h) / 2
via(x_sense, y_s, "met2", "met3")
wire(top, "met3", [(x_sense, y_s), (x_sense, track["sense"])])
via(x_sense, track["sense"], "met2", "met3")

# xhold: gate ENB
x, y = gate(xhold, "top", 0.04)
riser(x, y, y_small + reach, track["enb"])
wire(top, "met2", [(x_clampp, track["enb"]), (x, track["enb"])])

# xinject: gate sense, drain pgate, source inject with xswitch's drain
x, y = gate(xinject, "top")
riser(x, y, y_small + reach, track["sense"])
x, y = pins(xinject)["left"]
via(x, y, "met1", "met3")
wire(top, "met3", [(x, y), (x, track["pgate_small"])])
via(x, track["pgate_small"], "met2", "met3")
wire(top, "met2", [(column["pgate"], track["pgate_small"]), (x, track["pgate_small"])])
x_i, y_i = pins(xinject)["right"]
x_w, _ = pins(xswitch)["left"]
via(x_i, y_i, "met1", "met2")
via(x_w, y_i, "met1", "met2")
wire(top, "met2", [(x_i, y_i), (x_w, y_i)])

# xswitch: gate EN
x, y = gate(xswitch, "top", 0.04)
riser(x, y, y_small + reach, track["en"])

# xclampp: drain pgate, gate EN, source and ring VIN
p = pins(xclampp)
via(p["left"][0], track["pgate_clampp"], "met1", "met2")
wire(top, "met2", [(column["pgate"], track["pgate_clampp"]), (p["left"][0], track["pgate_clampp"])])
x, y = gate(xclampp, "bottom", 0.04)
riser(x, y, y_p - reach, track["en"])
tie(xclampp, "right")
via(x_clampp, p["ring"][3] - RING, "li", "met2")
rect(top, "met2", x_clampp - 0.16, p["ring"][3] - RING, x_clampp + 0.16, track["vin_p"] + 0.07)

# KICK CAPACITOR
# Top plate out on met4 to the sense column, bottom plate up on met3 to EN, so no via2 sits under the MIM.
x_plate = x_kick - 3.035
wire(top, "met4", [(column["sense"], y_kick), (x_plate + 0.5, y_kick)], 0.5)
via(column["sense"], y_kick, "met3", "met4")
wire(top, "met3", [(column["sense"], y_kick), (column["sense"], track["sense"])])
via(column["sense"], track["sense"], "met2", "met3")
wire(top, "met2", [(x_sense, track["sense"]), (column["sense"], track["sense"])])
wire(top, "met3", [(x_kick, y_kick + 2.45), (x_kick, track["en"])], 0.5)
via(x_kick, track["en"], "met2", "met3")
wire(top, "met2", [(x_clampp, track["en"]), (x_kick, track["en"])])

# PORTS
label(top, "VSS", "met2", MARGIN + 0.2, track["vss_rail"])
label(top, "VIN", "met2", x_mirror[0], track["vin_p"])
label(top, "EN", "met2", x_kick, track["en"])
label(top, "ENB", "met2", x_clampp, track["enb"])
label(top, "IBIAS", "met3", column["ibias"], MARGIN + 0.5)

write(library, "beta_ref")
