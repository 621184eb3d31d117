# jamgm_gm layout from the SG13_dev PCells; run by `make layout`
import os
import pya

OUT = "build/gds/jamgm_gm.gds"

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("jamgm_gm")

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

BUS_PITCH = 0.75
BUS_WIDTH = 0.3
PAD = 0.29
VIA = 0.19
ROW_GAP = 0.4

# nets on each side of the cell
LEFT = ["da", "sa", "vt2", "inp", "na", "outp", "en"]
RIGHT = ["db", "sb", "vt3", "inn", "nb", "outn"]


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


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
        cell = ly.create_cell(name, "SG13_dev", params)
        variants[key] = cell
    return variants[key]


def place(cell, x, y, mirrored=False):
    if mirrored:
        # flipped about its own vertical axis, so it still spans x to x + width
        width = cell.dbbox().right + cell.dbbox().left
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, y))
    else:
        trans = pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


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


class Bus:
    def __init__(self, net, y, x0, x1):
        self.net, self.y, self.x0, self.x1 = net, y, x0, x1


buses = []


def row(placements, y0, gate_nets, sd_nets, sd_floor=None):
    """placements: (x, model, w, l, gate, drain, source); devices sit with Activ bottom at y0."""
    # devices right of the row's centre are mirrored, so both halves are drawn alike
    cells = [pcell(model, {"w": w, "l": l, "ng": "1"}) for _, model, w, l, _, _, _ in placements]
    centre = (placements[0][0] + placements[-1][0] + mos_geometry(cells[-1])["width"]) / 2
    geometry = []
    for cell, (x, model, w, l, gate, drain, source) in zip(cells, placements):
        g = mos_geometry(cell)
        mirrored = x + g["width"] / 2 > centre + 0.01
        place(cell, x, y0, mirrored)
        if mirrored:
            span = g["width"]
            g["source"], g["drain"] = span - g["source"], span - g["drain"]
            g["gate"] = pya.DBox(span - g["gate"].right, g["gate"].bottom, span - g["gate"].left, g["gate"].top)
        geometry.append((x, g, gate, drain, source))

    tallest = max(g["height"] for _, g, _, _, _ in geometry)
    floor = y0 + tallest if sd_floor is None else sd_floor
    sd_y = {net: floor + 0.55 + k * BUS_PITCH for k, net in enumerate(sd_nets)}
    gate_y = {net: y0 - 1.05 - k * BUS_PITCH for k, net in enumerate(gate_nets)}

    reach = {}
    for x, g, gate, drain, source in geometry:
        # source and drain strips up to their buses
        for net, strip_x in ((source, g["source"]), (drain, g["drain"])):
            cx = x + strip_x
            box(M1, cx - 0.08, y0 + g["height"] - 0.1, cx + 0.08, sd_y[net])
            via1(cx, sd_y[net])
            reach.setdefault((net, sd_y[net]), []).append(cx)

        # gate pad below the device, then down to its bus
        poly = g["gate"]
        cx = x + poly.center().x
        half = max(poly.width() / 2, 0.15)
        box(POLY, x + poly.left, y0 + poly.bottom, x + poly.right, y0 - 0.3)
        box(POLY, cx - half, y0 - 0.6, cx + half, y0 - 0.3)
        square(CONT, cx, y0 - 0.45, 0.16)
        box(M1, cx - PAD / 2, gate_y[gate], cx + PAD / 2, y0 - 0.3)
        via1(cx, gate_y[gate])
        reach.setdefault((gate, gate_y[gate]), []).append(cx)

    # each bus runs only as far as its outermost via
    for (net, y), xs in reach.items():
        buses.append(Bus(net, y, min(xs) - PAD / 2, max(xs) + PAD / 2))
    return max(sd_y.values()) + BUS_WIDTH / 2, min(gate_y.values()) - BUS_WIDTH / 2


def units(order, model, w, l, table, dummy_net):
    """order: device letters, '-' for a dummy; table: letter -> (gate, drain, source)."""
    result = []
    for letter in order:
        nets = (dummy_net,) * 3 if letter == "-" else table[letter]
        result.append((model, w, l) + nets)
    return result


def spread(devices, x0, pitch):
    return [(x0 + k * pitch,) + device for k, device in enumerate(devices)]


# input array: M1..M4 as 1u unit devices, rows point-symmetric about the array centre
INPUT = {"1": ("inp", "da", "sa"), "2": ("inn", "db", "sa"),
         "3": ("inp", "da", "sb"), "4": ("inn", "db", "sb")}
INPUT_ROW_1 = "-14141423414141-"
INPUT_ROW_2 = "-14141432414141-"
INPUT_PITCH = 1.58

# tails alone at the bottom, mirrors between the input array and the PMOS row
TAIL = {"A": ("vt2", "sa", "vss"), "B": ("vt3", "sb", "vss")}
MIRROR = {"a": ("na", "na", "vss"), "b": ("nb", "nb", "vss"),
          "p": ("na", "outn", "vss"), "q": ("nb", "outp", "vss")}
TAIL_PITCH = 1.58
MIRROR_PITCH = 1.26

# PMOS loads and copies
LOAD = {"a": ("da", "da", "vdd"), "b": ("db", "db", "vdd"),
        "p": ("da", "outp", "vdd"), "q": ("db", "outn", "vdd"),
        "r": ("da", "na", "vdd"), "s": ("db", "nb", "vdd")}
LOAD_PITCH = 1.26
LOAD_WIDTH = 4.0

input_width = len(INPUT_ROW_1) * INPUT_PITCH - 0.4
x_left = -input_width / 2

# tails; each row's buses run A side, supply, B side, so the halves see like coupling
tail_devices = units("-ABBAABBAABBA-", "nmos", "4u", "0.5u", TAIL, "vss")
tail_width = len(tail_devices) * TAIL_PITCH - 0.4
tail_y = 0.0
tail_top, band_bottom = row(spread(tail_devices, -tail_width / 2, TAIL_PITCH), tail_y,
                            ["vt2", "vss", "vt3"], ["sa", "vss", "sb"])

# input array rows; the second row's buses run in the reverse order, so that da and db, and
# inp and inn, each get one inner and one outer place
input_y1 = tail_top + ROW_GAP + 3 * BUS_PITCH + 0.9
row1_top, _ = row(spread(units(INPUT_ROW_1, "nmos", "1u", "0.5u", INPUT, "vss"), x_left, INPUT_PITCH),
                  input_y1, ["inp", "vss", "inn"], ["da", "sa", "vss", "sb", "db"])
input_y2 = row1_top + ROW_GAP + 3 * BUS_PITCH + 0.9
row2_top, _ = row(spread(units(INPUT_ROW_2, "nmos", "1u", "0.5u", INPUT, "vss"), x_left, INPUT_PITCH),
                  input_y2, ["inn", "vss", "inp"], ["db", "sb", "vss", "sa", "da"])

# NMOS mirrors
mirror_devices = units("-pabq-", "nmos", "1.2u", "0.18u", MIRROR, "vss")
mirror_width = len(mirror_devices) * MIRROR_PITCH - 0.4
mirror_y = row2_top + ROW_GAP + 3 * BUS_PITCH + 0.9
nmos_top, _ = row(spread(mirror_devices, -mirror_width / 2, MIRROR_PITCH), mirror_y,
                  ["na", "vss", "nb"], ["outp", "na", "vss", "nb", "outn"])

# PMOS row above the NMOS ring
RING = 0.6
NTAP = 1.0
ring_gap = 0.6
nmos_ring = pya.DBox(x_left - ring_gap - RING, band_bottom - ring_gap - RING,
                     -x_left + ring_gap + RING, nmos_top + ring_gap + RING)

# power-down switches at the row's ends, outside the loads' dummies
SWITCH = {"A": ("en", "da", "vdd"), "B": ("en", "db", "vdd")}
load_devices = (units("A", "pmos", "0.3u", "0.13u", SWITCH, "vdd")
                + units("-rrppaabbqqss-", "pmos", "%gu" % LOAD_WIDTH, "0.18u", LOAD, "vdd")
                + units("B", "pmos", "0.3u", "0.13u", SWITCH, "vdd"))
load_width = len(load_devices) * LOAD_PITCH - 0.4
load_y = nmos_ring.top + 2.0 + NTAP + 1.2 + 4 * BUS_PITCH + 0.9
load_top, load_bottom = row(spread(load_devices, -load_width / 2, LOAD_PITCH), load_y,
                            ["da", "vdd", "db", "en"], ["na", "da", "outp", "vdd", "outn", "db", "nb"])
# one implant over the whole PMOS row, or the devices' own pSD leave slits
box(PSD, -load_width / 2 - 0.18, load_y - 0.3, load_width / 2 + 0.18, load_y + LOAD_WIDTH + 0.3)
pmos_ring = pya.DBox(-load_width / 2 - 1.2 - NTAP, load_bottom - 1.2 - NTAP,
                     load_width / 2 + 1.2 + NTAP, load_top + 1.2 + NTAP)


def ring(outer, width, tap, implant):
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
    if implant is not None:
        frame(implant, outer, width, 0.1)


def frame(layer, outer, width, grow):
    x0, y0, x1, y1 = outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow
    side = width + 2 * grow
    box(layer, x0, y0, x1, y0 + side)
    box(layer, x0, y1 - side, x1, y1)
    box(layer, x0, y0, x0 + side, y1)
    box(layer, x1 - side, y0, x1, y1)


ring(nmos_ring, RING, "ptap1", PSD)
ring(pmos_ring, NTAP, "ntap1", None)
box(NWELL, pmos_ring.left - 0.3, pmos_ring.bottom - 0.3, pmos_ring.right + 0.3, pmos_ring.top + 0.3)

# signal channels outside the rings, mirrored about the cell's axis
CHANNEL_PITCH = 0.8
channel_start = max(nmos_ring.right, pmos_ring.right) + 1.0
channel_x = {}
for k, net in enumerate(LEFT):
    channel_x[net] = -(channel_start + k * CHANNEL_PITCH)
for k, net in enumerate(RIGHT):
    channel_x[net] = channel_start + k * CHANNEL_PITCH

# buses out to their channel line or ring
line_ends = {net: [] for net in channel_x}
for bus in buses:
    x0, x1 = bus.x0, bus.x1
    if bus.net in channel_x:
        cx = channel_x[bus.net]
        x0, x1 = min(x0, cx - PAD / 2), max(x1, cx + PAD / 2)
        via2(cx, bus.y)
        line_ends[bus.net].append(bus.y)
    else:
        tie = nmos_ring if bus.net == "vss" else pmos_ring
        width = RING if bus.net == "vss" else NTAP
        left_x, right_x = tie.left + width / 2, tie.right - width / 2
        x0, x1 = left_x - PAD / 2, right_x + PAD / 2
        via1(left_x, bus.y)
        via1(right_x, bus.y)
    box(M2, x0, bus.y - BUS_WIDTH / 2, x1, bus.y + BUS_WIDTH / 2)

# channel lines, labelled at their lower end
for net, ys in line_ends.items():
    cx = channel_x[net]
    low, high = min(ys), max(ys)
    high = max(high, low + 0.4)
    box(M3, cx - BUS_WIDTH / 2, low - PAD / 2, cx + BUS_WIDTH / 2, high + PAD / 2)
    if net in ("inp", "inn", "vt2", "vt3", "outp", "outn", "en"):
        top.shapes(M3_TEXT).insert(pya.DText(net, pya.DTrans(pya.DVector(cx, low))))

# supply labels on the rings
top.shapes(M1_TEXT).insert(pya.DText("vss", pya.DTrans(pya.DVector(nmos_ring.center().x, nmos_ring.bottom + RING / 2))))
top.shapes(M1_TEXT).insert(pya.DText("vdd", pya.DTrans(pya.DVector(pmos_ring.center().x, pmos_ring.top - NTAP / 2))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print("jamgm_gm %.2f x %.2f um" % (top.dbbox().width(), top.dbbox().height()))
