from draw import (BUS, HEAD, RING, Fingers, cuts, finger_width, fingers, gate_x, island_end, island_width, label, mim,
                  new_cell, place, rect, resistor, row, strap_x, tap_ring, via, via2, via3, write, write_stress)

# DEVICE SIZES
# total W, L and fingers of each device, in um, as in circuit/kisal_core.sp, kisal_bias.sp, kisal_ota.sp and
# kisal_comp.sp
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
XMSX = (1, 0.5, 1)
XMPE = (1, 0.5, 1)
XMNE = (1, 0.5, 1)
XMLE = (1, 0.5, 1)
XMRN = (1, 0.3, 1)
XMRP = (2, 0.3, 1)
XCKICK = (10, 10)  # top plate on vin, bottom plate on kick
XMEN = (1, 0.3, 1)
XMEP = (2, 0.3, 1)
XMHOLD = (40, 0.3, 8)
XMDIS = (2, 0.5, 1)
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
STRESS = "build/gds/kisal_core.stress.json"

# PLAN
TRUNK = 0.5  # metal3 trunk width

new_cell("kisal_core")

# FLOOR PLAN
# Left to right: Rs with its dummies, the vss line, the device column in its tap rings, the metal3
# trunks that join the rows, then Cc with Rz above it.
X_RING = (12.0, 90.5)  # outer edges of every tap ring, wide enough for the lvt row
X_CENTRE = sum(X_RING) / 2
X_VSS = (10.4, 11.4)  # metal1 vss line beside the rings
RS_PITCH = 2.41  # 1.0 um of poly between strips
RS_CLEAR = 1.0  # from Rs's ring to its rpm
TRUNKS = ["vref", "fb", "tail", "diode", "outx", "diodex", "sense", "nbias", "kick", "pbias", "nlimit", "lmid",
          "en", "enb", "release", "gate"]  # gate last, because the bus from Rz crosses every trunk left of its own
TRUNK_X = {net: X_RING[1] + 1.5 + i for i, net in enumerate(TRUNKS)}
RING_INSIDE = (X_RING[0] + RING, X_RING[1] - RING)

buses = {}


def gather(found):
    for (net, y), xs in found.items():
        if xs:
            buses.setdefault((net, round(y, 3)), []).extend(xs)


def place_from(x_left, islands, gap=1.0):
    """Islands side by side from x_left."""
    total = sum(island_width(island.lengths) for island in islands) + gap * (len(islands) - 1)
    return place(islands, x_left + total / 2, gap)

# NMOS: bias, tail with the boost, pair over pair, in one p-tap ring with a bar between rows
y_nmos = 0.0
crossbars = []
y_row = y_nmos + RING + 0.6

# bias row: start-up sense, then K, unit, K in common centroid, injector, and the limiter's replica
# stacked in one island. Every matched finger has dummies on both sides, so that its diffusion ends
# lie as far out as a tail finger's: the unit and K sit five and two to three gates in, and the
# tail's fingers two to seven. Dummies between two nets are off devices in the schematic.
k_half = ["nbias"] * (XMK[2] // 2)
assert XMLL == XMLU
assert finger_width(XMSS) == finger_width(XMK) == finger_width(XMREF) and XMSS[1] == XMK[1] == XMREF[1]
islands = [
    fingers(XMSS, ["kick", "kick", "kick", "vss", "vss", "vss"], ["vss", "vss", "nbias", "vss", "vss"],
            ["xbias.xmds1", "xbias.xmds2", "xbias.xmss", "xbias.xmds3", "xbias.xmds4"]),
    fingers(XMREF, ["sdeg", "sdeg", "sdeg", "pbias", "sdeg", "vss", "nbias", "sdeg", "pbias", "sdeg", "sdeg", "sdeg"],
            ["vss", "vss"] + k_half + ["vss", "nbias", "vss"] + k_half + ["vss", "vss"],
            ["xbias.xmdb1", "xbias.xmdb2", "xbias.xmk", "xbias.xmk", "xbias.xmdb3", "xbias.xmref", "xbias.xmdb4",
             "xbias.xmk", "xbias.xmk", "xbias.xmdb5", "xbias.xmdb6"]),
    fingers(XMSU, ["pbias", "kickon"], ["kick"], "xbias.xmsu"),
    fingers(XMLU, ["nlimit", "nlimit", "lmid", "vss", "vss"], ["vss", "nlimit", "lmid", "vss"],
            ["xbias.xmdu1", "xbias.xmlu", "xbias.xmll", "xbias.xmdu2"]),
]

# enable NMOS at the row's right end, nearest the out pad: xmsx with xmne, xmle with xmen, xmrn, xmdis
assert finger_width(XMSX) == finger_width(XMNE) and finger_width(XMLE) == finger_width(XMEN)
islands = place(islands + [
    Fingers(finger_width(XMSX), ["kickon", "vss", "nbias"], ["en", "enb"], [XMSX[1], XMNE[1]],
            ["xbias.xmsx", "xbias.xmne"]),
    Fingers(finger_width(XMLE), ["nlimit", "vss", "enb"], ["enb", "en"], [XMLE[1], XMEN[1]], ["xbias.xmle", "xmen"]),
    fingers(XMRN, ["release", "vss"], ["kick"], "xbias.xmrn"),
    fingers(XMDIS, ["out", "vss"], ["enb"], "xmdis"),
], X_CENTRE)
bias_islands, enable_islands = islands[:4], islands[4:]
found, y_bias, y_top = row(y_row, islands, ["nbias", "kick", "nlimit", "lmid", "en", "enb", "vss"],
                           ["sdeg", "pbias", "vss", "nbias", "kick", "nlimit", "lmid", "kickon", "release", "enb",
                            "out"], False, RING_INSIDE, "vss")
gather(found)

# tail and boost row: two dummies, T T B B D D B B B B B B B B B B T T D C C C, two dummies
# The lone diode finger shares its drain with the limiter, because an odd count of drain-sharing
# fingers leaves one drain strip over. The diode pair is placed so that the three diode fingers
# and the twelve boost fingers have their centroids within 0.2 of a finger pitch.
mirror = ["B", "B", "D", "D"] + ["B"] * 10
order = ["T", "T"] + mirror + ["T", "T", "D"]
drains = {"T": "tail", "B": "tail", "D": "sense"}
names = {"T": "xota.xmt", "B": "xota.xmb", "D": "xota.xmd"}
gate_nets = {"T": "nbias", "B": "sense", "D": "sense"}
for device, size in {"T": XMT, "B": XMB, "D": XMD}.items():
    assert order.count(device) == size[2], device
for size in (XMT, XMD, XMC):
    assert finger_width(size) == finger_width(XMB) and size[1] == XMB[1]
strips, gates, devices = ["vss", "vss", "vss"], ["vss", "vss"], ["xota.xmdt1", "xota.xmdt2"]
for i, device in enumerate(order):
    gates.append(gate_nets[device])
    devices.append(names[device])
    strips.append(drains[device] if i % 2 == 0 else "vss")
strips += ["isense", "sense", "isense", "isense", "isense"]
gates += ["nlimit"] * XMC[2] + ["vss", "vss"]
devices += ["xota.xmc"] * XMC[2] + ["xota.xmdt3", "xota.xmdt4"]
crossbars.append(y_top + 0.5)
y_row = y_top + 0.5 + RING + 0.6
islands = place([fingers(XMB, strips, gates, devices)], X_CENTRE)
found, y_tail, y_top = row(y_row, islands, ["nbias", "sense", "nlimit"], ["vss", "tail", "sense", "isense"],
                           False, RING_INSIDE, "vss")
gather(found)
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
pair_names = {"P": "xota.xmp", "PC": "xota.xmpc", "N": "xota.xmn", "NC": "xota.xmnc"}
end_dummies = {"gate": ["xota.xmdo1", "xota.xmdo2"], "diode": ["xota.xmdd1", "xota.xmdd2"]}
for device, (_, size) in pair_devices.items():
    assert finger_width(size) == finger_width(XMP)
    if device != "dummy":
        assert [name for _, name in lower + upper].count(device) == size[2], device
pair_islands = []
for sequence in (lower, upper):
    strips = [net for net, _ in sequence] + [sequence[0][0]]
    gates = [pair_devices[device][0] for _, device in sequence]
    lengths = [pair_devices[device][1][1] for _, device in sequence]
    devices = [pair_names.get(device) for _, device in sequence]
    devices[0], devices[-1] = end_dummies[sequence[0][0]]
    crossbars.append(y_top + 0.5)
    y_row = y_top + 0.5 + RING + 0.6
    islands = place([Fingers(finger_width(XMP), strips, gates, lengths, devices)], X_CENTRE)
    found, y_pair, y_top = row(y_row, islands, ["vref", "fb"], ["tail", "gate", "diode", "outx", "diodex"],
                               False, RING_INSIDE, "vss")
    gather(found)
    pair_islands.append((islands, y_pair))

y_nmos_top = y_top + 0.5 + RING
tap_ring(X_RING[0], y_nmos, X_RING[1], y_nmos_top, "psdm", crossbars)
rect("met1", X_VSS[0], y_nmos, X_RING[0], y_nmos_top)

# PMOS: one n-well and row. The mirror load is D O O D D O O D between two dummies at each end,
# so that its two sides see the same diffusion ends. The bias diode and its copy share their vin
# strip between one dummy each side, and the limiter's copy sits one gate in from a dummy and two
# from the other, as they do. Then the start-up pull-up.
y_well = y_nmos_top + 1.0
y_ring = y_well + 0.25
assert XMPD == XMLP == XMPR and XMLO == XMLD
mirror_order = ["D", "O", "O", "D", "D", "O", "O", "D"]
load_names = {"D": "xota.xmld", "O": "xota.xmlo"}
load_drains = {"D": "diode", "O": "gate"}
assert mirror_order.count("D") == XMLD[2] and mirror_order.count("O") == XMLO[2]
# the end fingers share their drain with the dummies, the inner ones pairwise
assert mirror_order[0] == mirror_order[-1] == "D"
assert all(mirror_order[i] == mirror_order[i + 1] for i in range(1, len(mirror_order) - 1, 2))
load_strips = ["diode", "diode", "diode"]
for i, device in enumerate(mirror_order):
    load_strips.append("vin" if i % 2 == 0 else load_drains[device])
load_strips += ["diode", "diode"]
islands = place([
    fingers(XMLD, load_strips, ["vin", "vin"] + ["diode"] * len(mirror_order) + ["vin", "vin"],
            ["xota.xmdl1", "xota.xmdl2"] + [load_names[device] for device in mirror_order]
            + ["xota.xmdl3", "xota.xmdl4"]),
    fingers(XMPD, ["nbias", "nbias", "vin", "pbias", "pbias"], ["vin", "pbias", "pbias", "vin"],
            ["xbias.xmdp1", "xbias.xmpr", "xbias.xmpd", "xbias.xmdp2"]),
    fingers(XMLP, ["nlimit", "nlimit", "vin", "vin", "vin"], ["vin", "pbias", "vin", "vin"],
            ["xbias.xmdp3", "xbias.xmlp", "xbias.xmdp4", "xbias.xmdp5"]),
    fingers(XMSP, ["vin", "kick"], ["vss"], "xbias.xmsp"),
], X_CENTRE)
found, y_lvt, y_top = row(y_ring + RING + 0.6, islands, ["diode", "pbias", "vss", "vin"],
                          ["vin", "diode", "gate", "pbias", "nbias", "kick", "nlimit"], True, RING_INSIDE, "vin")
gather(found)
y_ring_top = y_top + 0.5 + RING
tap_ring(X_RING[0], y_ring, X_RING[1], y_ring_top, "nsdm")
rect("nwell", X_RING[0] - 0.25, y_well, X_RING[1] + 0.25, y_ring_top + 0.25)
well = (y_ring, y_ring_top)
y_lvt_top = y_lvt + max(island.width for island in islands)

# REGULAR PMOS
# The gate hold and the enable logic sit right of the trunks in an n-well and tap ring of their own,
# without lvtn. Their row's top is level with the lvt row's, so vin, gate and pbias share that
# row's buses. release and enb take the levels of diode and nbias, whose buses end at trunks
# left of theirs.
assert finger_width(XMRP) == finger_width(XMEP)
hold_strips = ["vin", "gate"] * (XMHOLD[2] // 2) + ["vin"]
regular = [
    fingers(XMHOLD, hold_strips, ["release"] * XMHOLD[2], "xmhold"),
    Fingers(finger_width(XMRP), ["release", "vin", "enb"], ["kick", "en"], [XMRP[1], XMEP[1]], ["xbias.xmrp", "xmep"]),
    fingers(XMPE, ["pbias", "vin"], ["en"], "xbias.xmpe"),
]
regular_gates = ["en", "kick", "release"]
regular_height = max(island.width for island in regular)
y_regular = y_lvt_top - regular_height - 1.5 - 0.8 * (len(regular_gates) - 1)
x_hold_left = TRUNK_X["gate"] + 1.5
islands = place_from(x_hold_left + RING + 1.0, regular)
x_hold_ring = (x_hold_left, island_end(islands[-1]) + 1.0 + RING)
found, _, y_top = row(y_regular, islands, regular_gates, ["vin", "release", "gate", "pbias", "enb"], True,
                      (x_hold_ring[0] + RING, x_hold_ring[1] - RING), "vin", lvt=False)
gather(found)
hold_ring = (y_regular - 0.6 - RING, y_top + 0.5 + RING)
tap_ring(x_hold_ring[0], hold_ring[0], x_hold_ring[1], hold_ring[1], "nsdm")
rect("nwell", x_hold_ring[0] - 0.25, hold_ring[0] - 0.25, x_hold_ring[1] + 0.25, hold_ring[1] + 0.25)
y_vin = round([y for net, y in found if net == "vin"][0], 3)
x_hold_vin = x_hold_ring[0] + RING / 2
via(x_hold_vin, y_vin)
buses[("vin", y_vin)].append(x_hold_vin)

# RS AND ITS DUMMIES
# The bottom head of Rs (sdeg) sits level with the bias row's sdeg bus, whose bus runs left into it.
# A p-tap ring surrounds the three strips, as the divider's does, and takes vss from the straps of
# the right dummy's heads, which cross it to the vss line.
sdeg_y = [y for net, y in buses if net == "sdeg"][0]
x_strips = [RING + RS_CLEAR + 0.2 + i * RS_PITCH for i in range(3)]
y_rs = sdeg_y - 0.45 - 1.0 - 0.08
(left_bottom, left_top), (rs_bottom, _), (right_bottom, _) = [resistor(x, y_rs, XRS) for x in x_strips]
rs_rpm = (x_strips[0] - 0.2, y_rs - 0.2, x_strips[-1] + XRS[0] + 0.2, y_rs + XRS[1] + 2 * HEAD + 0.2)
rect("rpm", *rs_rpm)
rs_ring = (rs_rpm[0] - RS_CLEAR - RING, rs_rpm[1] - RS_CLEAR - RING, rs_rpm[2] + RS_CLEAR + RING,
           rs_rpm[3] + RS_CLEAR + RING)
assert rs_ring[2] < X_VSS[0] - 0.3, "Rs's ring clears the vss line"
tap_ring(*rs_ring, "psdm")
x_rs = (rs_bottom[0] + rs_bottom[2]) / 2
buses[("sdeg", sdeg_y)].append(x_rs)

# dummy heads and the top of Rs on vss
rect("met1", right_bottom[2], right_bottom[1], X_VSS[0] + 0.2, right_bottom[3])
rect("met1", rs_ring[0], left_bottom[1], left_bottom[0], left_bottom[3])
rect("met1", rs_ring[0], left_top[1], X_VSS[0] + 0.2, left_top[3])
rect("met1", X_VSS[0], y_nmos_top, X_VSS[1], max(left_top[3], well[1]))

# MIM AND RZ
x_mim = TRUNK_X[TRUNKS[-1]] + TRUNK / 2 + 1.6
y_mim = 3.0
capm = mim(x_mim, y_mim, XCC)

# out: a met3 tab below the bottom plate, down to a labelled metal1 pad
rect("met3", x_mim, y_mim - 2.6, x_mim + 1.6, y_mim)
cuts("via2", x_mim + 0.2, y_mim - 2.4, x_mim + 1.4, y_mim - 1.0, 0.2, 0.2)
rect("met2", x_mim + 0.1, y_mim - 2.5, x_mim + 1.5, y_mim - 0.9)
cuts("via", x_mim + 0.2, y_mim - 2.4, x_mim + 1.4, y_mim - 1.0, 0.15, 0.17)
rect("met1", x_mim + 0.1, y_mim - 2.5, x_mim + 1.5, y_mim - 0.9)
out_pad = (x_mim + 0.8, y_mim - 1.7)

# The discharge device's out bus drops to the pad in metal2 just left of the MIM rather than under
# it, because the KLayout deck's capm rules (capm.2b, capm.3, capm.11) also apply to metal2.
y_out = [y for net, y in buses if net == "out"][0]
x_out_drop = x_mim - 0.4
buses[("out", y_out)].append(x_out_drop)
rect("met2", x_out_drop - 0.2, y_mim - 2.5, x_out_drop + 0.2, y_out)
rect("met2", x_out_drop - 0.2, y_mim - 2.5, x_mim + 0.5, y_mim - 0.9)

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

# KICK CAPACITOR
# Right of the regular PMOS, with its bottom plate tabbed out to the kick gate bus and its top plate
# taken up to the vin bus. The vin pad's metal3 keeps 1.4 um from the bottom plate, because KLayout
# wants 1.2 um between a bottom plate and other metal3, and Magic 1.34 um from the capm.
y_kick = [y for net, y in buses if net == "kick" and hold_ring[0] < y < y_vin][0]
x_kick = x_hold_ring[1] + 1.5
y_kick_cap = y_vin - 0.25 - 1.4 - XCKICK[1] - 0.28
kick_capm = mim(x_kick, y_kick_cap, XCKICK)
rect("met3", x_kick - 1.0, y_kick - 0.25, x_kick, y_kick + 0.25)
via2(x_kick - 0.7, y_kick)
buses[("kick", y_kick)].append(x_kick - 0.7)
x_kick_top = x_kick + XCKICK[0] / 2
via2(x_kick_top, y_vin)
rect("met3", x_kick_top - 0.25, y_vin - 0.25, x_kick_top + 1.05, y_vin + 0.25)
via3(x_kick_top + 0.8, y_vin)
rect("met4", x_kick_top + 0.55, kick_capm[3] - 1.0, x_kick_top + 1.05, y_vin + 0.25)
buses[("vin", y_vin)].append(x_kick_top)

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
label("en", gate_x(enable_islands[0], 0), y_bias - 0.9)
(first_pair, y_pair), _ = pair_islands
pair_gates = first_pair[0].gates
label("gate", strap_x(first_pair[0], 0), y_pair + 5.0)
label("vref", gate_x(first_pair[0], pair_gates.index("vref")), y_pair - 0.9)
label("fb", gate_x(first_pair[0], pair_gates.index("fb")), y_pair - 0.9)
tail_strips = tail_islands[0].strips
label("isense", strap_x(tail_islands[0], tail_strips.index("isense")), y_tail + 5.0)
label("xota_tail", strap_x(tail_islands[0], tail_strips.index("tail")), y_tail + 5.0)
start_sense, unit = bias_islands[:2]
label("nbias", strap_x(unit, unit.strips.index("nbias")), y_bias + 5.0)
label("xbias_sdeg", strap_x(unit, unit.strips.index("sdeg")), y_bias + 5.0)
label("xbias_pbias", strap_x(unit, unit.strips.index("pbias")), y_bias + 5.0)
label("xbias_kick", strap_x(start_sense, start_sense.strips.index("kick")), y_bias + 5.0)

write(OUTPUT)
write_stress(STRESS, OUTPUT)
