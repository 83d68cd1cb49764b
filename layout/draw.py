import hashlib
import json
import os
from typing import NamedTuple

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met4_label": (71, 5), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
}

# SIZES
SD = 0.48  # source and drain strip between gates
STRAP = 0.32  # metal1 strap on a strip or a gate
BUS = 0.4  # metal2 bus width
PITCH = 0.8  # bus pitch
RING = 0.6  # tap ring width
HEAD = 2.08  # poly of a resistor head past its marker

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = None
channels = []  # (device, channel box in um) of every gate that row() draws


def new_cell(name):
    """Make the top cell that every function below draws into."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a box with as many square cuts as fit, centred; returns their bounding box in um."""
    step, width = nm(size + space), nm(size)

    def spread(low, high):
        low, high = nm(low), nm(high)
        count = (high - low + nm(space)) // step
        assert count >= 1, (layer, low, high)
        start = low + (high - low - count * step + nm(space)) // 10 * 5
        return [start + i * step for i in range(count)]

    xs, ys = spread(x1, x2), spread(y1, y2)
    for x in xs:
        for y in ys:
            top.shapes(index[layer]).insert(db.Box(x, y, x + width, y + width))
    return xs[0] / 1000, ys[0] / 1000, (xs[-1] + width) / 1000, (ys[-1] + width) / 1000


def via(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def label(name, x, y, layer="met1_label"):
    """A port or net name on the shape of its layer under (x, y)."""
    top.shapes(index[layer]).insert(db.Text(name, db.Trans(db.Point(nm(x), nm(y)))))


# DEVICES
class Fingers(NamedTuple):
    """One diffusion island before it is placed."""
    width: float  # of one finger
    strips: list  # source and drain nets, left to right
    gates: list  # gate nets
    lengths: list  # gate lengths
    devices: list  # schematic instance of each finger, such as xbias.xmref


class Island(NamedTuple):
    x: float  # left end of the diffusion
    width: float
    strips: list
    gates: list
    lengths: list
    devices: list


def finger_width(size):
    return size[0] / size[2]


def fingers(size, strips, gates, devices):
    """An island of one finger width and length; devices is one name for every gate, or a list."""
    if isinstance(devices, str):
        devices = [devices] * len(gates)
    assert len(devices) == len(gates) == len(strips) - 1, (devices, gates, strips)
    return Fingers(finger_width(size), strips, gates, [size[1]] * len(gates), devices)


def strap_x(island, strip):
    return island.x + SD / 2 + sum(island.lengths[:strip]) + strip * SD


def gate_x(island, finger):
    return island.x + SD + sum(island.lengths[:finger]) + finger * SD + island.lengths[finger] / 2


def island_width(lengths):
    return sum(lengths) + (len(lengths) + 1) * SD


def island_end(island):
    return island.x + island_width(island.lengths)


def place(islands, x_centre, gap=1.0):
    """Islands side by side, centred on x_centre."""
    total = sum(island_width(island.lengths) for island in islands) + gap * (len(islands) - 1)
    x = round((x_centre - total / 2) * 200) / 200
    placed = []
    for island in islands:
        placed.append(Island(x, *island))
        x = round((x + island_width(island.lengths) + gap) * 200) / 200
    return placed


def row(y_base, islands, gate_buses, sd_buses, pmos, ring_x, ring_net, lvt=True):
    """One row of diffusion islands with their gate buses below and drain and source buses above.

    Gates on the ring's net are tied in li to the island's end strip when that strip is on the
    ring's net. Otherwise they take the row's bus of that net if it has one, or run straight out
    to the ring in li, which suits only an island at the row's end. A PMOS row gets lvtn unless
    lvt is False. Returns the buses as {(net, y): [x of each via]}, the diffusion's bottom and the
    row's top.
    """
    y0 = y_base + (1.5 + PITCH * (len(gate_buses) - 1) if gate_buses else 0.8)
    y1 = y0 + max(island.width for island in islands)
    gate_y = {net: y0 - 1.3 - PITCH * i for i, net in enumerate(gate_buses)}
    sd_y = {net: y1 + 0.9 + PITCH * i for i, net in enumerate(sd_buses)}
    buses = {(net, y): [] for net, y in list(gate_y.items()) + list(sd_y.items())}

    for island in islands:
        x, w, strips, gates, lengths, devices = island
        rect("diff", x, y0, x + island_width(lengths), y0 + w)

        # sources and drains
        for i, net in enumerate(strips):
            xc = strap_x(island, i)
            box = cuts("licon", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + w - 0.06, 0.17, 0.17)
            li = (box[0] - 0.04, box[1] - 0.08, box[2] + 0.04, box[3] + 0.08)
            rect("li", *li)
            box = cuts("mcon", xc - 0.085, li[1] + 0.03, xc + 0.085, li[3] - 0.03, 0.17, 0.19)
            rect("met1", xc - STRAP / 2, box[1] - 0.06, xc + STRAP / 2, sd_y[net] + STRAP / 2)
            via(xc, sd_y[net])
            buses[(net, sd_y[net])].append(xc)

        # gates, contacted below the diffusion
        for i, (net, l) in enumerate(zip(gates, lengths)):
            xc = gate_x(island, i)
            xg = xc - l / 2
            rect("poly", xg, y0 - 0.7, xg + l, y0 + w + 0.15)
            channels.append((devices[i], (xg, y0, xg + l, y0 + w)))
            box = cuts("licon", xg + 0.05, y0 - 0.55, xg + l - 0.05, y0 - 0.38, 0.17, 0.17)
            li = (box[0] - 0.08, y0 - 0.59, box[2] + 0.08, y0 - 0.34)
            rect("li", *li)
            if net == ring_net:
                if i == 0 and strips[0] == net:
                    xs = strap_x(island, 0)
                    rect("li", xs - 0.125, li[1], li[2], li[3])
                    rect("li", xs - 0.125, li[1], xs + 0.125, y0 + 0.3)
                    continue
                if i == len(gates) - 1 and strips[-1] == net:
                    xs = strap_x(island, len(strips) - 1)
                    rect("li", li[0], li[1], xs + 0.125, li[3])
                    rect("li", xs - 0.125, li[1], xs + 0.125, y0 + 0.3)
                    continue
                if net not in gate_y:
                    if xg - ring_x[0] < ring_x[1] - xg:
                        rect("li", ring_x[0], li[1], li[2], li[3])
                    else:
                        rect("li", li[0], li[1], ring_x[1], li[3])
                    continue
            box = cuts("mcon", li[0], y0 - 0.55, li[2], y0 - 0.38, 0.17, 0.19)
            rect("met1", box[0] - 0.06, box[1] - 0.03, box[2] + 0.06, box[3] + 0.03)
            rect("met1", xc - STRAP / 2, gate_y[net] - STRAP / 2, xc + STRAP / 2, box[3] + 0.03)
            via(xc, gate_y[net])
            buses[(net, gate_y[net])].append(xc)

    # implants and the gate contacts' npc, one box for the row
    x_first = islands[0].x
    x_last = island_end(islands[-1])
    rect("npc", x_first, y0 - 0.65, x_last, y0 - 0.28)
    rect("psdm" if pmos else "nsdm", x_first - 0.125, y0 - 0.125, x_last + 0.125, y1 + 0.125)
    if pmos and lvt:
        rect("lvtn", x_first - 0.25, y0 - 0.25, x_last + 0.25, y1 + 0.25)
    return buses, y0, y1 + 0.9 + PITCH * (len(sd_buses) - 1) + BUS / 2


def tap_bar(x1, y1, x2, y2, metal=True, along_x=True):
    """A tap strip, contacted to li along its length and, if metal, strapped in metal1."""
    rect("tap", x1, y1, x2, y2)
    rect("li", x1, y1, x2, y2)
    if along_x:
        cuts("licon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.17)
        if metal:
            cuts("mcon", x1 + 0.2, y1 + 0.1, x2 - 0.2, y2 - 0.1, 0.17, 0.19)
    else:
        cuts("licon", x1 + 0.1, y1 + 0.8, x2 - 0.1, y2 - 0.8, 0.17, 0.17)
        if metal:
            cuts("mcon", x1 + 0.1, y1 + 0.8, x2 - 0.1, y2 - 0.8, 0.17, 0.19)
    if metal:
        rect("met1", x1, y1, x2, y2)


def tap_ring(x1, y1, x2, y2, implant, crossbars=()):
    tap_bar(x1, y1, x2, y1 + RING)
    tap_bar(x1, y2 - RING, x2, y2)
    tap_bar(x1, y1, x1 + RING, y2, along_x=False)
    tap_bar(x2 - RING, y1, x2, y2, along_x=False)
    for y in crossbars:
        tap_bar(x1 + RING, y, x2 - RING, y + RING, metal=False)
        rect(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + RING + 0.125)
    for box in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        rect(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)


def resistor(x, y, size, horizontal=False):
    """A res_high_po strip from (x, y) along its length; returns the metal1 boxes of its two heads."""
    w, l = size

    def put(layer, a1, b1, a2, b2):
        # a runs along the strip, b across it
        if horizontal:
            rect(layer, x + a1, y + b1, x + a2, y + b2)
        else:
            rect(layer, x + b1, y + a1, x + b2, y + a2)

    def put_cuts(layer, a1, b1, a2, b2, size, space):
        if horizontal:
            return cuts(layer, x + a1, y + b1, x + a2, y + b2, size, space)
        return cuts(layer, x + b1, y + a1, x + b2, y + a2, size, space)

    length = l + 2 * HEAD
    put("poly", 0, 0, length, w)
    put("polyres", HEAD, 0, HEAD + l, w)
    put("rpm", -0.2, -0.2, length + 0.2, w + 0.2)
    put("psdm", -0.11, -0.11, length + 0.11, w + 0.11)
    put("npc", -0.095, -0.095, length + 0.095, w + 0.095)
    heads = []
    for start in (0.08, HEAD + l):
        # two licon slots 0.19 x 2.0 along the strip
        for b in (0.255, w - 0.255 - 0.19):
            put("licon", start, b, start + 2.0, b + 0.19)
        put("li", start, 0.175, start + 2.0, w - 0.175)
        put_cuts("mcon", start + 0.03, 0.175, start + 1.97, w - 0.175, 0.17, 0.19)
        put("met1", start, 0.115, start + 2.0, w - 0.115)
        if horizontal:
            heads.append((x + start, y + 0.115, x + start + 2.0, y + w - 0.115))
        else:
            heads.append((x + 0.115, y + start, x + w - 0.115, y + start + 2.0))
    return heads


def mim(x, y, size):
    """cap_mim_m3_1 of size (w, l) with its met3 bottom plate from (x, y); returns the capm box."""
    side_x, side_y = size
    rect("met3", x, y, x + side_x + 0.28, y + side_y + 0.28)
    capm = (x + 0.14, y + 0.14, x + 0.14 + side_x, y + 0.14 + side_y)
    rect("capm", *capm)
    rect("met4", *capm)
    cuts("via3", capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3, 0.2, 1.8)
    return capm


# STRESS
def stress(gds):
    """sa and sb of every finger that row() drew, measured on the drawn diffusion and poly.

    sa is the distance from a gate's left edge to the left end of its diffusion, sb from its
    right edge to the right end. The table is tied to the GDS by its hash, so a bench can refuse
    a table that belongs to another drawing.
    """
    diffusion = db.Region(top.shapes(index["diff"])).merged()
    gates = diffusion & db.Region(top.shapes(index["poly"]))
    devices = {}
    for device, (x1, y1, x2, y2) in channels:
        channel = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
        found = [polygon for polygon in gates.each() if polygon.bbox().overlaps(channel)]
        assert len(found) == 1 and found[0].is_box(), (device, channel)
        gate = found[0].bbox()
        islands = [polygon for polygon in diffusion.each() if polygon.bbox().contains(gate.p1)]
        assert len(islands) == 1 and islands[0].is_box(), (device, gate)
        island = islands[0].bbox()
        devices.setdefault(device, []).append({
            "sa": (gate.left - island.left) / 1000, "sb": (island.right - gate.right) / 1000,
            "w": gate.height() / 1000, "l": gate.width() / 1000})
    return {"cell": top.name, "gds": gds, "gds_sha256": hashlib.sha256(open(gds, "rb").read()).hexdigest(),
            "unit": "um", "devices": devices}


def write_stress(path, gds):
    with open(path, "w") as output:
        json.dump(stress(gds), output, indent=1)
        output.write("\n")
