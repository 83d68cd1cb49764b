import os

import klayout.db as db

# DEVICE SIZES
# total W, L and fingers of each device, in um, as in circuit/kisal_bias.sp, kisal_ota.sp and kisal_comp.sp
XMREF = (10, 2, 1)
XMK = (40, 2, 4)
XMPD = (5, 2, 1)
XMPR = (5, 2, 1)
XMLP = (5, 2, 1)
XMLU = (10, 2, 1)
XMLL = (10, 2, 1)
XMSP = (0.42, 20, 1)
XMSS = (10, 2, 1)
XMSU = (1, 1, 1)
XMP = (40, 2, 4)
XMN = (40, 2, 4)
XMPC = (80, 1, 8)
XMNC = (80, 1, 8)
XMDUMMY = (10, 2, 1)  # xmdo1, xmdo2, xmdd1, xmdd2
XMT = (40, 2, 4)
XMC = (30, 2, 3)
XMD = (30, 2, 3)
XMB = (120, 2, 12)
XMLD = (40, 2, 4)
XMLO = (40, 2, 4)
XRS = (1.41, 84)  # w, l
XRZ = (1.41, 3)
XCC = (67, 67)  # top plate on mid, bottom plate on out

OUTPUT = "build/gds/kisal_core.gds"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20),
}

# PLAN
SD = 0.48  # source and drain strip between gates
STRAP = 0.32  # metal1 strap on a strip or a gate
BUS = 0.4  # metal2 bus width
PITCH = 0.8  # bus pitch
RING = 0.6  # tap ring width
TRUNK = 0.5  # metal3 trunk width
HEAD = 2.08  # poly of a resistor head past its marker

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kisal_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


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


def label(name, x, y):
    top.shapes(index["met1_label"]).insert(db.Text(name, db.Trans(db.Point(nm(x), nm(y)))))


# DEVICES
def finger_width(size):
    return size[0] / size[2]


def fingers(size, strips, gates):
    """An island of one finger width and length, as (finger W, strip nets, gate nets, gate lengths)."""
    return finger_width(size), strips, gates, [size[1]] * len(gates)


def strap_x(island, strip):
    x, w, strips, gates, lengths = island
    return x + SD / 2 + sum(lengths[:strip]) + strip * SD


def gate_x(island, finger):
    x, w, strips, gates, lengths = island
    return x + SD + sum(lengths[:finger]) + finger * SD + lengths[finger] / 2


def island_width(lengths):
    return sum(lengths) + (len(lengths) + 1) * SD


def place(islands, x_centre, gap=1.0):
    """Islands side by side, centred on x_centre."""
    total = sum(island_width(lengths) for *_, lengths in islands) + gap * (len(islands) - 1)
    x = round((x_centre - total / 2) * 200) / 200
    placed = []
    for w, strips, gates, lengths in islands:
        placed.append((x, w, strips, gates, lengths))
        x = round((x + island_width(lengths) + gap) * 200) / 200
    return placed


def row(y_base, islands, gate_buses, sd_buses, pmos, ring_x, ring_net):
    """One row of diffusion islands with their gate buses below and drain and source buses above.

    An island is (x, finger W, strip nets, gate nets, gate lengths). Gates on the ring's net have
    no bus. They are tied in li to the island's end strip when that strip is on the ring's net,
    and otherwise straight out to the ring. Returns the buses as {(net, y): [x of each via]}, the
    diffusion's bottom and the row's top.
    """
    y0 = y_base + (1.5 + PITCH * (len(gate_buses) - 1) if gate_buses else 0.8)
    y1 = y0 + max(island[1] for island in islands)
    gate_y = {net: y0 - 1.3 - PITCH * i for i, net in enumerate(gate_buses)}
    sd_y = {net: y1 + 0.9 + PITCH * i for i, net in enumerate(sd_buses)}
    buses = {(net, y): [] for net, y in list(gate_y.items()) + list(sd_y.items())}

    for island in islands:
        x, w, strips, gates, lengths = island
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
            box = cuts("licon", xg + 0.05, y0 - 0.55, xg + l - 0.05, y0 - 0.38, 0.17, 0.17)
            li = (box[0] - 0.08, y0 - 0.59, box[2] + 0.08, y0 - 0.34)
            rect("li", *li)
            if net == ring_net:
                if i == 0 and strips[0] == net:
                    xs = strap_x(island, 0)
                    rect("li", xs - 0.125, li[1], li[2], li[3])
                    rect("li", xs - 0.125, li[1], xs + 0.125, y0 + 0.3)
                elif i == len(gates) - 1 and strips[-1] == net:
                    xs = strap_x(island, len(strips) - 1)
                    rect("li", li[0], li[1], xs + 0.125, li[3])
                    rect("li", xs - 0.125, li[1], xs + 0.125, y0 + 0.3)
                elif xg - ring_x[0] < ring_x[1] - xg:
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
    x_first = islands[0][0]
    x_last = islands[-1][0] + island_width(islands[-1][4])
    rect("npc", x_first, y0 - 0.65, x_last, y0 - 0.28)
    rect("psdm" if pmos else "nsdm", x_first - 0.125, y0 - 0.125, x_last + 0.125, y1 + 0.125)
    if pmos:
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


def mim(x, y):
    """cap_mim_m3_1 with met3 bottom plate from (x, y); returns the capm box."""
    side_x, side_y = XCC
    rect("met3", x, y, x + side_x + 0.28, y + side_y + 0.28)
    capm = (x + 0.14, y + 0.14, x + 0.14 + side_x, y + 0.14 + side_y)
    rect("capm", *capm)
    rect("met4", *capm)
    cuts("via3", capm[0] + 0.3, capm[1] + 0.3, capm[2] - 0.3, capm[3] - 0.3, 0.2, 1.8)
    return capm


# FLOOR PLAN
# Left to right: Rs with its dummies, the vss line, the device column in its tap rings, the metal3
# trunks that join the rows, then Cc with Rz above it.
X_RING = (10.0, 71.0)  # outer edges of every tap ring
X_CENTRE = sum(X_RING) / 2
X_VSS = (8.4, 9.4)  # metal1 vss line beside the rings
TRUNKS = ["vref", "fb", "tail", "diode", "outx", "diodex", "sense", "nbias", "kick", "pbias", "nlimit", "lmid",
          "gate"]  # gate last, because the bus from Rz crosses every trunk left of its own
TRUNK_X = {net: X_RING[1] + 1.5 + i for i, net in enumerate(TRUNKS)}
RING_INSIDE = (X_RING[0] + RING, X_RING[1] - RING)

buses = {}

# NMOS: bias, tail with the boost, pair over pair, in one p-tap ring with a bar between rows
y_nmos = 0.0
crossbars = []
y_row = y_nmos + RING + 0.6

# bias row: start-up sense, K, unit, K (unit and K in common centroid), injector, then the
# limiter's replica stacked in one island
k_half = ["nbias"] * (XMK[2] // 2)
assert XMLL == XMLU
islands = place([
    fingers(XMSS, ["kick", "vss"], ["nbias"]),
    fingers(XMK, ["sdeg", "pbias", "sdeg"], k_half),
    fingers(XMREF, ["vss", "nbias"], ["nbias"]),
    fingers(XMK, ["sdeg", "pbias", "sdeg"], k_half),
    fingers(XMSU, ["pbias", "vss"], ["kick"]),
    fingers(XMLU, ["nlimit", "lmid", "vss"], ["nlimit", "lmid"]),
], X_CENTRE)
found, y_bias, y_top = row(y_row, islands, ["nbias", "kick", "nlimit", "lmid"],
                           ["sdeg", "pbias", "vss", "nbias", "kick", "nlimit", "lmid"], False, RING_INSIDE, "vss")
buses.update(found)
bias_islands = islands

# tail and boost row: a dummy, then T T B B D D B B B B B B B B B B T T D C C C
# The lone diode finger shares its drain with the limiter, because an odd count of drain-sharing
# fingers leaves one drain strip over. The diode pair is placed so that the three diode fingers
# and the twelve boost fingers have their centroids within 0.2 of a finger pitch.
mirror = ["B", "B", "D", "D"] + ["B"] * 10
order = ["T", "T"] + mirror + ["T", "T", "D"]
drains = {"T": "tail", "B": "tail", "D": "sense"}
gate_nets = {"T": "nbias", "B": "sense", "D": "sense"}
for device, size in {"T": XMT, "B": XMB, "D": XMD}.items():
    assert order.count(device) == size[2], device
for size in (XMT, XMD, XMC):
    assert finger_width(size) == finger_width(XMB) and size[1] == XMB[1]
strips, gates = ["vss", "vss"], ["vss"]
for i, device in enumerate(order):
    gates.append(gate_nets[device])
    strips.append(drains[device] if i % 2 == 0 else "vss")
strips += ["isense", "sense", "isense"]
gates += ["nlimit"] * XMC[2]
crossbars.append(y_top + 0.5)
y_row = y_top + 0.5 + RING + 0.6
islands = place([fingers(XMB, strips, gates)], X_CENTRE)
found, y_tail, y_top = row(y_row, islands, ["nbias", "sense", "nlimit"], ["vss", "tail", "sense", "isense"],
                           False, RING_INSIDE, "vss")
buses.update(found)
tail_islands = islands

# pair: ABBA over BAAB (A = xmp on vref, B = xmn on fb), a dummy finger at each end
# Each row holds four cascode fingers of each side, and the upper row is the lower one with the
# sides swapped, so every device and its partner share a centroid in x and in y.
lower = [("gate", "dummy"), ("gate", "PC"), ("outx", "PC"), ("gate", "PC"), ("outx", "P"), ("tail", "N"),
         ("diodex", "NC"), ("diode", "NC"), ("diodex", "NC"), ("diode", "NC"), ("diodex", "N"), ("tail", "P"),
         ("outx", "PC"), ("gate", "dummy")]
swap = {"gate": "diode", "diode": "gate", "outx": "diodex", "diodex": "outx", "tail": "tail",
        "P": "N", "N": "P", "PC": "NC", "NC": "PC", "dummy": "dummy"}
upper = [(swap[net], swap[device]) for net, device in lower]
pair_devices = {"P": ("vref", XMP), "PC": ("vref", XMPC), "N": ("fb", XMN), "NC": ("fb", XMNC),
                "dummy": ("vss", XMDUMMY)}
for device, (_, size) in pair_devices.items():
    assert finger_width(size) == finger_width(XMP)
    if device != "dummy":
        assert [name for _, name in lower + upper].count(device) == size[2], device
pair_islands = []
for sequence in (lower, upper):
    strips = [net for net, _ in sequence] + [sequence[0][0]]
    gates = [pair_devices[device][0] for _, device in sequence]
    lengths = [pair_devices[device][1][1] for _, device in sequence]
    crossbars.append(y_top + 0.5)
    y_row = y_top + 0.5 + RING + 0.6
    islands = place([(finger_width(XMP), strips, gates, lengths)], X_CENTRE)
    found, y_pair, y_top = row(y_row, islands, ["vref", "fb"], ["tail", "gate", "diode", "outx", "diodex"],
                               False, RING_INSIDE, "vss")
    buses.update(found)
    pair_islands.append((islands, y_pair))

y_nmos_top = y_top + 0.5 + RING
tap_ring(X_RING[0], y_nmos, X_RING[1], y_nmos_top, "psdm", crossbars)
rect("met1", X_VSS[0], y_nmos, X_RING[0], y_nmos_top)

# PMOS: one n-well and row, the mirror interdigitated with a dummy at each end, then the limiter's
# copy, the bias diode and its copy, and the start-up pull-up
y_well = y_nmos_top + 1.0
y_ring = y_well + 0.25
assert XMPD == XMLP and XMLO == XMLD
islands = place([
    fingers(XMLD, ["vin", "vin", "diode", "vin", "gate", "vin", "gate", "vin", "diode", "vin", "vin"],
            ["vin"] + ["diode"] * (XMLD[2] + XMLO[2]) + ["vin"]),
    fingers(XMLP, ["nlimit", "vin", "pbias"], ["pbias", "pbias"]),
    fingers(XMPR, ["vin", "nbias"], ["pbias"]),
    fingers(XMSP, ["vin", "kick"], ["vss"]),
], X_CENTRE)
found, _, y_top = row(y_ring + RING + 0.6, islands, ["diode", "pbias", "vss"],
                      ["vin", "diode", "gate", "pbias", "nbias", "kick", "nlimit"], True, RING_INSIDE, "vin")
buses.update(found)
y_ring_top = y_top + 0.5 + RING
tap_ring(X_RING[0], y_ring, X_RING[1], y_ring_top, "nsdm")
rect("nwell", X_RING[0] - 0.25, y_well, X_RING[1] + 0.25, y_ring_top + 0.25)
well = (y_ring, y_ring_top)

# RS AND ITS DUMMIES
# The bottom head of Rs (sdeg) sits level with the bias row's sdeg bus, whose bus runs left into it.
sdeg_y = [y for net, y in buses if net == "sdeg"][0]
x_strips = [0.2, 2.61, 5.02]
y_rs = sdeg_y - 0.45 - 1.0 - 0.08
(left_bottom, left_top), (rs_bottom, _), (right_bottom, _) = [resistor(x, y_rs, XRS) for x in x_strips]
rect("rpm", x_strips[0] - 0.2, y_rs - 0.2, x_strips[-1] + XRS[0] + 0.2, y_rs + XRS[1] + 2 * HEAD + 0.2)
x_rs = (rs_bottom[0] + rs_bottom[2]) / 2
buses[("sdeg", sdeg_y)].append(x_rs)

# dummy heads and the top of Rs on vss; the left dummy crosses the Rs head in metal2
y_head = (rs_bottom[1] + rs_bottom[3]) / 2
rect("met1", right_bottom[2], right_bottom[1], X_VSS[0] + 0.2, right_bottom[3])
x_left = (left_bottom[0] + left_bottom[2]) / 2
via(x_left, y_head - 0.45)
via(X_VSS[0] + 0.5, y_head - 0.45)
rect("met2", x_left - 0.2, y_head - 0.65, X_VSS[0] + 0.7, y_head - 0.25)
rect("met1", left_top[0], left_top[1], X_VSS[0] + 0.2, left_top[3])
rect("met1", X_VSS[0], y_nmos_top, X_VSS[1], max(left_top[3], well[1]))

# MIM AND RZ
x_mim = TRUNK_X[TRUNKS[-1]] + TRUNK / 2 + 1.6
y_mim = 3.0
capm = mim(x_mim, y_mim)

# out: a met3 tab below the bottom plate, down to a labelled metal1 pad
rect("met3", x_mim, y_mim - 2.6, x_mim + 1.6, y_mim)
cuts("via2", x_mim + 0.2, y_mim - 2.4, x_mim + 1.4, y_mim - 1.0, 0.2, 0.2)
rect("met2", x_mim + 0.1, y_mim - 2.5, x_mim + 1.5, y_mim - 0.9)
cuts("via", x_mim + 0.2, y_mim - 2.4, x_mim + 1.4, y_mim - 1.0, 0.15, 0.17)
rect("met1", x_mim + 0.1, y_mim - 2.5, x_mim + 1.5, y_mim - 0.9)
out_pad = (x_mim + 0.8, y_mim - 1.7)

# Rz lies above the MIM: its left head on gate, its right head up to met4 and down onto the top plate
y_rz = y_mim + XCC[1] + 0.28 + 3.0
rz_gate, rz_mid = resistor(x_mim + 2.0, y_rz, XRZ, horizontal=True)
y_rz_head = (rz_gate[1] + rz_gate[3]) / 2
x_rz_gate = (rz_gate[0] + rz_gate[2]) / 2
buses[("gate", y_rz_head)] = [x_rz_gate]
via(x_rz_gate, y_rz_head)
x_mid = (rz_mid[0] + rz_mid[2]) / 2
via(x_mid, y_rz_head)
rect("met2", x_mid - 0.2, y_rz_head - 0.2, x_mid + 1.0, y_rz_head + 0.2)
via2(x_mid + 0.8, y_rz_head)
rect("met3", x_mid + 0.55, y_rz_head - 0.25, x_mid + 1.85, y_rz_head + 0.25)
via3(x_mid + 1.6, y_rz_head)
rect("met4", x_mid + 1.2, capm[3] - 1.0, x_mid + 2.0, y_rz_head + 0.25)

# BUSES AND TRUNKS
# Every bus runs from its own straps to where its net leaves the row: the vss line, the n-tap
# ring's left side, Rs, or the net's metal3 trunk.
trunk_span = {}
for (net, y), xs in buses.items():
    if net == "vss":
        xs.append((X_VSS[0] + X_VSS[1]) / 2)
        via(xs[-1], y)
    elif net == "vin":
        xs.append(X_RING[0] + RING / 2)
        via(xs[-1], y)
    elif net == "sdeg":
        via(x_rs, y)
    if net in TRUNK_X:
        xs.append(TRUNK_X[net])
        via2(TRUNK_X[net], y)
        low, high = trunk_span.get(net, (y, y))
        trunk_span[net] = (min(low, y), max(high, y))
    rect("met2", min(xs) - 0.2, y - BUS / 2, max(xs) + 0.2, y + BUS / 2)

for net, (low, high) in trunk_span.items():
    x = TRUNK_X[net]
    rect("met3", x - TRUNK / 2, low - 0.25, x + TRUNK / 2, high + 0.25)

# LABELS
# ports, and the inner nets that the benches probe, by their flat names
label("vss", (X_VSS[0] + X_VSS[1]) / 2, y_nmos_top + 2.0)
label("vin", X_RING[0] + RING / 2, well[0] + 5.0)
label("out", *out_pad)
(first_pair, y_pair), _ = pair_islands
pair_gates = first_pair[0][3]
label("gate", strap_x(first_pair[0], 0), y_pair + 5.0)
label("vref", gate_x(first_pair[0], pair_gates.index("vref")), y_pair - 0.9)
label("fb", gate_x(first_pair[0], pair_gates.index("fb")), y_pair - 0.9)
tail_strips = tail_islands[0][2]
label("isense", strap_x(tail_islands[0], tail_strips.index("isense")), y_tail + 5.0)
label("xota_tail", strap_x(tail_islands[0], tail_strips.index("tail")), y_tail + 5.0)
start_sense, k_first, reference = bias_islands[:3]
label("nbias", strap_x(reference, 1), y_bias + 5.0)
label("xbias_sdeg", strap_x(k_first, 0), y_bias + 5.0)
label("xbias_pbias", strap_x(k_first, 1), y_bias + 5.0)
label("xbias_kick", strap_x(start_sense, 0), y_bias + 5.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
