# jamgm_ptcbvg_a and _b layout from the SG13_dev PCells; run by `make layout` with -rd variant=a or b
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))
from sizing import schematic  # noqa: E402
import ptcbvg_variants  # noqa: E402

# the table as the schematic is drawn from it, where sizes are placed apart from DEVICES
DEVICES = schematic.device_table() if hasattr(schematic, "device_table") else schematic.DEVICES
OTHERS = schematic.OTHERS
to_metres = schematic.to_metres

VARIANT = globals().get("variant", "a")
NAME = "jamgm_ptcbvg_" + VARIANT
OUT = os.path.join(ROOT, "build", "gds", NAME + ".gds")
KNOBS = ptcbvg_variants.widths()[VARIANT]

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(NAME)

ACTIV = ly.layer(1, 0)
POLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
M1 = ly.layer(8, 0)
M1_TEXT = ly.layer(8, 25)
PSD = ly.layer(14, 0)
VIA1 = ly.layer(19, 0)
M2 = ly.layer(10, 0)
VIA2 = ly.layer(29, 0)
M3 = ly.layer(30, 0)
M3_TEXT = ly.layer(30, 25)
NWELL = ly.layer(31, 0)
M5 = ly.layer(67, 0)
TM1 = ly.layer(126, 0)

BUS_PITCH = 0.75
BUS_WIDTH = 0.3
PAD = 0.29
VIA = 0.19
ROW_GAP = 0.6
DEVICE_GAP = 0.45
PTAP = 0.6
NTAP = 1.0
NMOS_CLEAR = 0.6
PMOS_CLEAR = 1.2
NWELL_GROW = 0.3
NWELL_SPACE = 1.8
PORTS = ("vdd", "vss", "en", "vt", "ib")

# The amplifier's high-impedance nodes and the core nodes b and c get a free track on either side of
# their buses and channels. o beside p was the largest coupling of the first drawing, and MNO's gain
# multiplies it. Spacing b and c took the extracted settling at ff_hot from 189 to 134 ns.
SPACED = ("o", "d", "oc", "b", "c")


def um(text):
    return to_metres(KNOBS.get(text, text)) * 1e6


def size(value):
    # on the 5 nm grid, since w / ng need not be
    return "%gu" % (round(value / 0.005) * 0.005)


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via1(x, y):
    square(VIA1, x, y, VIA)
    square(M1, x, y, PAD)
    square(M2, x, y, PAD)


def via2(x, y):
    square(VIA2, x, y, VIA)
    square(M2, x, y, PAD)
    square(M3, x, y, PAD)


# PCell variants, made one at a time and kept
variants = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y, rotation=pya.DTrans.R0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


def mos_geometry(cell):
    poly = pya.DBox()
    for shape in cell.each_shape(POLY):
        poly += shape.dbbox()
    strips = sorted((shape.dbbox() for shape in cell.each_shape(M1)), key=lambda b: b.left)
    activ = pya.DBox()
    for shape in cell.each_shape(ACTIV):
        activ += shape.dbbox()
    return {"gate": poly, "source": strips[0].center().x, "drain": strips[-1].center().x,
            "width": activ.width(), "height": activ.height()}


# device table, split into single-finger units
TABLE = {name: {"pcell": "nmos" if kind == "n" else "pmos", "drain": drain, "gate": gate, "source": source, "bulk": bulk, "w": um(w), "l": um(l), "ng": int(ng)}
         for name, kind, drain, gate, source, bulk, w, l, ng, _reason in DEVICES}


def unit(name):
    device = TABLE[name]
    return {"name": name, "pcell": device["pcell"], "w": device["w"] / device["ng"], "l": device["l"],
            "gate": device["gate"], "drain": device["drain"], "source": device["source"],
            "well": device["bulk"] if device["pcell"] == "pmos" else None}


def dummy(like, net):
    return dict(like, name="dummy", gate=net, drain=net, source=net)


def symmetric(names):
    """Units of the named devices about one centre: half of each device's fingers on either side,
    the odd fingers in the middle, alternating out from the first."""
    side, middle = [], []
    for name in names:
        count = TABLE[name]["ng"]
        side += [unit(name)] * (count // 2)
        if count % 2:
            if len(middle) % 2:
                middle.insert(0, unit(name))
            else:
                middle.append(unit(name))
    return side + middle + side[::-1]


def tracks(nets):
    """Track number of each net, leaving a free track on either side of a spaced net."""
    found, track, previous = {}, 0, None
    for net in nets:
        if previous is not None:
            track += 2 if net in SPACED or previous in SPACED else 1
        found[net] = track
        previous = net
    return found


def with_dummies(units, net):
    return [dummy(units[0], net)] + units + [dummy(units[-1], net)]


class Bus:
    def __init__(self, net, y, xs):
        self.net, self.y, self.xs = net, y, list(xs)


buses = []


def row(units, bottom):
    """Places one row centred on x = 0 with its gate buses from bottom up; returns the row's extent and
    the x span of each run of units that shares a well."""
    cells = [pcell(u["pcell"], {"w": size(u["w"]), "l": size(u["l"]), "ng": "1"}) for u in units]
    geometry = [mos_geometry(cell) for cell in cells]
    gate_nets = list(dict.fromkeys(u["gate"] for u in units))
    sd_nets = list(dict.fromkeys(net for u in units for net in (u["source"], u["drain"])))

    # x places, with a pair of rings between wells
    places, x, segments = [], 0.0, []
    for k, (u, g) in enumerate(zip(units, geometry)):
        if k and u["well"] != units[k - 1]["well"]:
            x += 2 * PMOS_CLEAR + 2 * NTAP + 2 * NWELL_GROW + NWELL_SPACE - DEVICE_GAP
        if not segments or segments[-1][2] != u["well"]:
            segments.append([x, x, u["well"]])
        places.append(x)
        segments[-1][1] = x + g["width"]
        x += g["width"] + DEVICE_GAP
    shift = -(x - DEVICE_GAP) / 2
    places = [p + shift for p in places]
    segments = [(x0 + shift, x1 + shift, well) for x0, x1, well in segments]

    gate_tracks, sd_tracks = tracks(gate_nets), tracks(sd_nets)
    y0 = bottom + BUS_WIDTH / 2 + max(gate_tracks.values()) * BUS_PITCH + 1.05
    gate_y = {net: y0 - 1.05 - k * BUS_PITCH for net, k in gate_tracks.items()}
    tallest = max(g["height"] for g in geometry)
    sd_y = {net: y0 + tallest + 0.55 + k * BUS_PITCH for net, k in sd_tracks.items()}

    reach = {}
    for cell, g, u, x in zip(cells, geometry, units, places):
        place(cell, x, y0)
        for net, strip_x in ((u["source"], g["source"]), (u["drain"], g["drain"])):
            cx = x + strip_x
            box(M1, cx - 0.08, y0 + g["height"] - 0.1, cx + 0.08, sd_y[net])
            via1(cx, sd_y[net])
            reach.setdefault((net, sd_y[net]), []).append(cx)

        poly = g["gate"]
        cx = x + poly.center().x
        half = max(poly.width() / 2, 0.15)
        box(POLY, x + poly.left, y0 + poly.bottom, x + poly.right, y0 - 0.3)
        box(POLY, cx - half, y0 - 0.6, cx + half, y0 - 0.3)
        square(CONT, cx, y0 - 0.45, 0.16)
        box(M1, cx - PAD / 2, gate_y[u["gate"]], cx + PAD / 2, y0 - 0.3)
        via1(cx, gate_y[u["gate"]])
        reach.setdefault((u["gate"], gate_y[u["gate"]]), []).append(cx)

    row_buses = [Bus(net, y, xs) for (net, y), xs in reach.items()]
    buses.extend(row_buses)

    # one implant over each PMOS run, or the devices' own pSD leave slits
    for x0, x1, well in segments:
        if well is not None:
            box(PSD, x0 - 0.18, y0 - 0.3, x1 + 0.18, y0 + tallest + 0.3)
    extent = pya.DBox(places[0], bottom, places[-1] + geometry[-1]["width"], max(sd_y.values()) + BUS_WIDTH / 2)
    return extent, segments, row_buses


def frame(layer, outer, width, grow):
    x0, y0, x1, y1 = outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow
    side = width + 2 * grow
    box(layer, x0, y0, x1, y0 + side)
    box(layer, x0, y1 - side, x1, y1)
    box(layer, x0, y0, x0 + side, y1)
    box(layer, x1 - side, y0, x1, y1)


def ring(outer, width, tap):
    """Four tap strips with a 0.3 um gap at each corner, bridged by plain diffusion; Metal1 and
    implant are drawn as whole frames because the strips' own ends leave notches."""
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top
    gap = 0.3
    horizontal = pcell(tap, {"w": "%.3fu" % (x1 - x0), "l": "%.3fu" % width})
    vertical = pcell(tap, {"w": "%.3fu" % width, "l": "%.3fu" % (y1 - y0 - 2 * width - 2 * gap)})
    place(horizontal, x0, y0)
    place(horizontal, x0, y1 - width)
    place(vertical, x0, y0 + width + gap)
    place(vertical, x1 - width, y0 + width + gap)
    for cx in (x0, x1 - width):
        for cy in (y0 + width - 0.05, y1 - width - gap - 0.05):
            box(ACTIV, cx, cy, cx + width, cy + gap + 0.1)
    frame(M1, outer, width, -0.08)
    if tap == "ptap1":
        frame(PSD, outer, width, 0.1)
    else:
        box(NWELL, x0 - NWELL_GROW, y0 - NWELL_GROW, x1 + NWELL_GROW, y1 + NWELL_GROW)


class Ring:
    def __init__(self, outer, width, net):
        self.outer, self.width, self.net = outer, width, net

    def sides(self):
        return (self.outer.left + self.width / 2, self.outer.right - self.width / 2)


rings = []


def tie(tap_ring, row_buses):
    """Buses of the ring's net drop onto both of its sides."""
    left, right = tap_ring.sides()
    for bus in row_buses:
        if bus.net == tap_ring.net and tap_ring.outer.bottom < bus.y < tap_ring.outer.top:
            via1(left, bus.y)
            via1(right, bus.y)
            bus.xs += [left, right]


def nmos_band(rows, bottom):
    """NMOS rows inside one ptap ring; returns the ring's top."""
    y = bottom + PTAP + NMOS_CLEAR
    extent, row_buses = pya.DBox(), []
    for units in rows:
        row_extent, _, found = row(units, y)
        extent += row_extent
        row_buses += found
        y = row_extent.top + ROW_GAP
    outer = pya.DBox(extent.left - NMOS_CLEAR - PTAP, bottom, extent.right + NMOS_CLEAR + PTAP,
                     extent.top + NMOS_CLEAR + PTAP)
    ring(outer, PTAP, "ptap1")
    rings.append(Ring(outer, PTAP, "vss"))
    tie(rings[-1], row_buses)
    return outer.top


def pmos_band(rows, bottom):
    """PMOS rows; a band of one row gets a ring for each well along it, a band of several rows shares one
    well and one ring. Returns the top of the NWell."""
    y = bottom + NWELL_GROW + NTAP + PMOS_CLEAR
    placed = []
    for units in rows:
        row_extent, segments, found = row(units, y)
        placed.append((row_extent, segments, found))
        y = row_extent.top + ROW_GAP
    if len(rows) == 1:
        spans = placed[0][1]
    else:
        wells = {well for _, segments, _ in placed for _, _, well in segments}
        assert len(wells) == 1, "a band of several rows must share one well"
        left = min(extent.left for extent, _, _ in placed)
        right = max(extent.right for extent, _, _ in placed)
        spans = [(left, right, wells.pop())]
    low = min(extent.bottom for extent, _, _ in placed)
    high = max(extent.top for extent, _, _ in placed)
    for x0, x1, well in spans:
        outer = pya.DBox(x0 - PMOS_CLEAR - NTAP, low - PMOS_CLEAR - NTAP, x1 + PMOS_CLEAR + NTAP,
                         high + PMOS_CLEAR + NTAP)
        ring(outer, NTAP, "ntap1")
        rings.append(Ring(outer, NTAP, well))
        for _, _, found in placed:
            tie(rings[-1], found)
    return high + PMOS_CLEAR + NTAP + NWELL_GROW


# NMOS rows: output diode, R gate diodes, R1 with R2, amplifier load with the switches
NMOS_GROUPS = ["MZ", "MR1", "MR2", "MR2B", "MG", "MG2", "MNO", "MN1", "MN2"]
NMOS_SWITCHES = [name for name in TABLE if TABLE[name]["pcell"] == "nmos" and name not in NMOS_GROUPS]
# the output diode folds into rows of at most 36 units, which keeps the cell near square
output_units = symmetric(["MZ"])
per_row = -(-len(output_units) // -(-len(output_units) // 36))
output_rows = [with_dummies(output_units[k:k + per_row], "vss") for k in range(0, len(output_units), per_row)]
resistor_row = with_dummies(symmetric(["MR1", "MR2", "MR2B"]), "vss")
gate_row = with_dummies(symmetric(["MG", "MG2"]), "vss")
load_row = with_dummies(symmetric(["MNO", "MN1", "MN2"]), "vss") + [unit(name) for name in NMOS_SWITCHES]

# PMOS rows: core pair and amplifier pair, every mirror unit on p, the switches and kick
MIRRORS = [name for name in TABLE if TABLE[name]["gate"] == "p" and TABLE[name]["source"] == "vdd"]
PMOS_OTHERS = [name for name in TABLE if TABLE[name]["pcell"] == "pmos" and TABLE[name]["bulk"] == "vdd"
               and name not in MIRRORS]
mirror_row = with_dummies(symmetric(MIRRORS), "vdd")
switch_row = [unit(name) for name in PMOS_OTHERS]
core_row = with_dummies(symmetric(["MP2", "MP1"]), TABLE["MP2"]["bulk"])
pair_row = with_dummies(symmetric(["MA1", "MA2"]), TABLE["MA1"]["bulk"])

# every device of the table, exactly once, so that a new device stops the script rather than LVS
ROWS = output_rows + [gate_row, resistor_row, load_row, core_row + pair_row, mirror_row, switch_row]
drawn = [u["name"] for units in ROWS for u in units if u["name"] != "dummy"]
left_out = sorted(set(TABLE) - set(drawn))
if left_out:
    raise ValueError("devices in no row: " + ", ".join(left_out))

band_top = nmos_band(output_rows + [gate_row], 0.0)

# QB in its own ptap ring, CC and RZ, left to right between the NMOS bands, which keeps o short
# attributes before the format string, whose @ fields repeat the keys
OTHER = {name: dict(re.findall(r"(\w+)=([^\s@\"]+)", attributes.split("format=")[0]))
         for name, _symbol, _pins, attributes, _reason in OTHERS}
cap_w, cap_l = um(OTHER["CC"]["w"]), um(OTHER["CC"]["l"])
rz_w, rz_l = um(OTHER["RZ"]["w"]), um(OTHER["RZ"]["l"])
left_edge = min(r.outer.left for r in rings)

npn = pcell("npn13G2", {"Nx": int(OTHER["QB"].get("Nx", 1))})
npn_box = npn.dbbox()
qb_outer = pya.DBox(npn_box.left - 0.6 - PTAP, npn_box.bottom - 0.6 - PTAP,
                    npn_box.right + 0.6 + PTAP, npn_box.top + 0.6 + PTAP)
qx = left_edge - qb_outer.left
qy = band_top + 2.0 + max(-qb_outer.bottom, cap_l / 2 + 0.6)
place(npn, qx, qy)
qb_ring = Ring(qb_outer.moved(pya.DVector(qx, qy)), PTAP, "vss")
ring(qb_ring.outer, PTAP, "ptap1")
rings.append(qb_ring)

# emitters (Metal2) to vss along y = qy; collector (top bar) and base (bottom bar) tied by a Metal1
# strap right of the bars to vb
bars = sorted((shape.dbbox() for shape in npn.each_shape(M1)), key=lambda b: b.center().y)
base_bar, collector_bar = bars[0], bars[-1]
emitter_box = pya.DBox()
for shape in npn.each_shape(M2):
    emitter_box += shape.dbbox()
emitter = Bus("vss", qy, [qx + emitter_box.left + 0.3, qx + emitter_box.right - 0.3])
emitter.xs += list(qb_ring.sides())
via1(qb_ring.sides()[0], qy)
via1(qb_ring.sides()[1], qy)
strap_x = qx + max(base_bar.right, collector_bar.right) + 0.45
strap_low = qy + base_bar.bottom - 0.9
for bar in (base_bar, collector_bar):
    box(M1, qx + bar.right - 0.4, qy + bar.bottom, strap_x + 0.15, qy + bar.top)
box(M1, strap_x - 0.15, strap_low, strap_x + 0.15, qy + collector_bar.top)
via1(strap_x, strap_low + 0.15)
buses += [emitter, Bus("vb", strap_low + 0.15, [strap_x])]

# CC: bottom plate to vss through a stack on its left, top plate to oc through a stack on its right
cmim = pcell("cmim", {"w": size(cap_w), "l": size(cap_l)})
cx0 = qb_ring.outer.right + 3.0
place(cmim, cx0, qy - cap_l / 2)
bottom_stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
place(bottom_stack, cx0 - 1.6, qy)
box(M5, cx0 - 1.95, qy - 0.4, cx0, qy + 0.4)
emitter.xs.append(cx0 - 1.6)
top_stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2})
oc_x, oc_y = cx0 + cap_w + 2.0, qy + min(2.4, cap_l / 2 - 1.0)
place(top_stack, oc_x, oc_y)
box(TM1, cx0 + cap_w - 1.0, oc_y - 0.82, oc_x, oc_y + 0.82)
buses.append(Bus("oc", oc_y, [oc_x]))

# RZ on its side, clear of the buses above; its near end rises to its own bus
rhigh = pcell("rhigh", {"w": size(rz_w), "l": size(rz_l), "b": "0"})
rz_y = qy + 4.4
near_end = oc_x + 2.2
far_end = near_end + rz_l + 0.4
place(rhigh, far_end - 0.2, rz_y, pya.DTrans.R90)
via1(far_end, rz_y + rz_w / 2)
buses.append(Bus("oc", rz_y + rz_w / 2, [far_end]))
box(M1, near_end - 0.145, rz_y + 0.02, near_end + 0.145, rz_y + rz_w + 1.0)
via1(near_end, rz_y + rz_w + 0.9)
buses.append(Bus("o", rz_y + rz_w + 0.9, [near_end]))
band_top = max(rz_y + rz_w + 1.0 + PAD / 2, qb_ring.outer.top, qy + cap_l / 2 + 0.6)

band_top = nmos_band([resistor_row, load_row], band_top + 2.0)
band_top = pmos_band([core_row + pair_row], band_top + 1.7)
band_top = pmos_band([mirror_row, switch_row], band_top + 2.0)

# channels on Metal3 right of everything, one for each net that leaves its bus or is a port
count = {}
for bus in buses:
    count[bus.net] = count.get(bus.net, 0) + 1
routed = [net for net in dict.fromkeys(bus.net for bus in buses) if count[net] > 1 or net in PORTS]
right_edge = max(max(r.outer.right for r in rings), far_end + 0.5)
CHANNEL_PITCH = 0.8

channel_x = {net: right_edge + 1.0 + k * CHANNEL_PITCH for net, k in tracks(routed).items()}

ends = {net: [] for net in routed}
for bus in buses:
    xs = list(bus.xs)
    if bus.net in channel_x:
        xs.append(channel_x[bus.net])
        via2(channel_x[bus.net], bus.y)
        ends[bus.net].append(bus.y)
    box(M2, min(xs) - PAD / 2, bus.y - BUS_WIDTH / 2, max(xs) + PAD / 2, bus.y + BUS_WIDTH / 2)

for net, ys in ends.items():
    x = channel_x[net]
    low, high = min(ys), max(max(ys), min(ys) + 0.4)
    box(M3, x - BUS_WIDTH / 2, low - PAD / 2, x + BUS_WIDTH / 2, high + PAD / 2)
    if net in ("en", "vt", "ib"):
        top.shapes(M3_TEXT).insert(pya.DText(net, pya.DTrans(pya.DVector(x, low))))

# supply labels on the rings
vss_ring = rings[0]
vdd_ring = next(r for r in rings if r.net == "vdd")
top.shapes(M1_TEXT).insert(pya.DText("vss", pya.DTrans(pya.DVector(vss_ring.outer.center().x, vss_ring.outer.bottom + PTAP / 2))))
top.shapes(M1_TEXT).insert(pya.DText("vdd", pya.DTrans(pya.DVector(vdd_ring.outer.center().x, vdd_ring.outer.top - NTAP / 2))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("%s %.2f x %.2f um" % (NAME, top.dbbox().width(), top.dbbox().height()))
