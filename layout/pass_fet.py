import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tracks import device, label, place, read_devices, read_netlist, rect, shapes, snap, via, wire, write  # noqa: E402

import gdstk  # noqa: E402

CELL = "pass_fet"

# CURRENT DENSITY
# The kit's average current limits at Tj 90 C, in mA per um of width or per cut. The straps and each unit's via
# stacks carry 10 mA with a factor of two in hand.
DENSITY = {"met3": 6.8}
CUT_CURRENT = {"via": 0.29, "via2": 0.48}
DESIGN_CURRENT = 20.0

# PITCHES AND CLEARANCES (um)
STRAP_GAP = 1.0  # between VIN's and VOUT's straps
BUS = 0.4  # GATE on met1, for the replica's share of the design current
BUS_SPACE = 0.18  # GATE under the strips' ends
STACK_MARGIN = 0.05  # via stack inside its strip and strap
TIE = 0.3  # ring tie to the source strip
VIA_PITCH = {"via": 0.32, "via2": 0.40}
VIA_PAD = {"via": 0.32, "via2": 0.50}


library = gdstk.Library()
top = gdstk.Cell(CELL)
library.add(top)
cells = {(generator, float(settings["w"]), float(settings["l"])): name
         for name, generator, settings, _ in read_devices(CELL)}
ports, instances = read_netlist(CELL)
units = [(name, terminals, (model, float(sizes["w"]), float(sizes["l"]))) for name, terminals, model, sizes in instances]

# ROLES
# A replica has its drain on its gate. The pass units give the nets of the straps and of the gate bus.
replicas = [unit for unit in units if unit[1][0] == unit[1][1]]
passes = [unit for unit in units if unit[1][0] != unit[1][1]]
assert replicas and passes, "pass_fet needs a replica and pass units"
(output, gate_net, supply, body), = {tuple(unit[1]) for unit in passes}
assert body == supply, f"pass units have their body on {body}"
for name, (_, gate, source, body), _ in replicas:
    assert (gate, source, body) == (gate_net, supply, supply), f"{name} is no replica of the pass units"
assert sorted(ports) == sorted([supply, gate_net, output]), f"ports {ports}"

# ARRAY
# A dummy at each end, the replicas at the centre, the pass units split evenly on either side. The dummies take
# the pass unit's size with all four terminals on the supply, so the LVS drops them as shorted devices.
half = len(passes) // 2
dummy = ("dummy", [supply] * 4, passes[0][2])
row = [dummy] + passes[:half] + replicas + passes[half:] + [dummy]
for name, _, size in row:
    assert size in cells, f"{name}: no device cell of size {size} in layout/{CELL}.devices"

unit_cell = device(library, cells[passes[0][2]])
(bx0, by0), (bx1, by1) = unit_cell.bounding_box()
rings = sorted(box for box in shapes(gdstk.Reference(unit_cell), "li")
               if box[2] - box[0] < 0.2 and box[3] - box[1] > 1)
# Neighbours share a guard ring.
pitch = snap((rings[-1][0] + rings[-1][2]) / 2 - (rings[0][0] + rings[0][2]) / 2)
height = by1 - by0
width = (len(row) - 1) * pitch + bx1 - bx0
centre_y = -by0
centres = [-bx0 + k * pitch for k in range(len(row))]

# STRAPS
# VIN along the bottom edge and VOUT along the top, each half the cell's height less a gap.
strap = snap((height - STRAP_GAP) / 2)
assert strap * DENSITY["met3"] >= DESIGN_CURRENT, f"strap {strap} um is too narrow"
strap_y = {supply: (0.0, strap), output: (height - strap, height)}
for y0, y1 in strap_y.values():
    rect(top, "met3", 0, y0, width, y1)

placed = []
for (name, nets, size), x in zip(row, centres):
    reference = place(top, device(library, cells[size]), x, centre_y)
    metal = shapes(reference, "met1")
    strips = sorted(box for box in metal if box[3] - box[1] > 1)
    pad = next(box for box in metal if box[3] - box[1] < 1)
    placed.append((name, nets, x, strips, pad))

strip_y0 = min(strip[1] for _, _, _, strips, _ in placed for strip in strips)
strip_y1 = max(strip[3] for _, _, _, strips, _ in placed for strip in strips)
bus_y1 = strip_y0 - BUS_SPACE
bus_y = bus_y1 - BUS / 2
assert all(bus_y1 - BUS <= pad[1] and pad[3] <= bus_y1 for *_, pad in placed), "GATE bus misses a gate pad"

# VIA STACKS
# Each strip on a strap gets as many via and via2 rows as its overlap with the strap holds. Two of each carry a
# pass unit's share of the design current.
spans = {supply: (strip_y0 + STACK_MARGIN, strap - STACK_MARGIN),
         output: (height - strap + STACK_MARGIN, strip_y1 - STACK_MARGIN)}
rows = {cut: math.floor((min(y1 - y0 for y0, y1 in spans.values()) - VIA_PAD[cut]) / VIA_PITCH[cut]) + 1
        for cut in VIA_PITCH}
share = DESIGN_CURRENT / len(passes)
for cut, count in rows.items():
    assert count * CUT_CURRENT[cut] >= share, f"{count} {cut} rows carry less than {share:.2f} mA"

# UNITS
# The left strip is the source and the right one the drain.
for name, (drain, gate, source, _), x, strips, pad in placed:
    for net, (x0, y0, x1, y1) in zip((source, drain), strips):
        centre = (x0 + x1) / 2
        if net == gate_net:
            # A replica's drain meets its gate on the bus under the strip's end.
            rect(top, "met1", x0, bus_y1 - 0.05, x1, y0 + 0.05)
        else:
            low, high = spans[net]
            via(top, centre, (low + high) / 2, "met1", "met2", 1, rows["via"])
            via(top, centre, (low + high) / 2, "met2", "met3", 1, rows["via2"])
    if gate != gate_net:
        # A dummy's gate pad joins its strips on the supply.
        tied = [strip for net, strip in zip((source, drain), strips) if net == gate]
        assert tied, f"{name}: gate {gate} has no strip on its net"
        rect(top, "met1", min(strip[0] for strip in tied + [pad]), pad[1],
             max(strip[2] for strip in tied + [pad]), min(strip[1] for strip in tied) + 0.05)

# RING TIES
# Each shared ring takes a contact onto met1 beside the lower via stacks and joins the nearest strip on the supply.
tie_y = sum(spans[supply]) / 2
ring_x = [x - pitch / 2 for x in centres] + [centres[-1] + pitch / 2]
for k, x in enumerate(ring_x):
    beside = []
    if k < len(placed):
        beside.append((placed[k][1][2], placed[k][3][0]))  # source of the unit on its right
    if k > 0:
        beside.append((placed[k - 1][1][0], placed[k - 1][3][1]))  # drain of the unit on its left
    strip = next(box for net, box in beside if net == supply)
    via(top, x, tie_y, "li", "met1")
    wire(top, "met1", [(x, tie_y), ((strip[0] + strip[2]) / 2, tie_y)], TIE)

# GATE
# The bus joins the gate pads under the strips' ends, away from VOUT's strap. It rises to met2 on the ring right of
# the last gate on it and leaves at the right end, on the VIN side.
on_bus = [k for k, (_, nets, *_) in enumerate(placed) if nets[1] == gate_net]
exit_x = ring_x[on_bus[-1] + 1]
wire(top, "met1", [(placed[on_bus[0]][4][0] + BUS / 2, bus_y), (exit_x, bus_y)], BUS)
via(top, exit_x, bus_y, "met1", "met2")
wire(top, "met2", [(exit_x, bus_y), (width - BUS / 2, bus_y)], BUS)

# PORTS
label(top, supply, "met3", 0.5, strap / 2)
label(top, output, "met3", 0.5, height - strap / 2)
label(top, gate_net, "met2", width - 0.2, bus_y)

print(f"{CELL}: {width:.1f} by {height:.1f} um, {len(passes)} pass and {len(replicas)} replica units")
write(library, CELL)
