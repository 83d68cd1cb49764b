from draw import HEAD, RING, cuts, label, mim, new_cell, rect, resistor, tap_ring, via, via2, via3, write

# DEVICE SIZES
# w and l of each res_high_po unit and the MIM's sides, in um, as in circuit/kisal_divider.sp
XR = (1.41, 22)  # xrtop, xrbot1, xrbot2 and the dummies xrdum1, xrdum2
XCFF = (70, 70)  # top plate on fb, bottom plate on out

OUTPUT = "build/gds/kisal_divider.gds"

# PLAN
STRIP_PITCH = 2.41  # 1.0 um of poly between strips
CLEAR = 1.0  # from the ring's inner edge to the resistors' rpm
GAP = 2.2  # from the ring's outer edge to the MIM's bottom plate: fb's metal3 island keeps 1.2 um
# from the plate and 1.34 um from capm (capm.2b, capm.11)

new_cell("kisal_divider")

# FLOOR PLAN
# Left to right: the resistor row in its p-tap ring, then Cff. The row is dummy, xrbot1, xrtop,
# xrbot2, dummy, so that the top leg and the two units of the bottom leg share a centroid.
# Every strip runs upward from its bottom head.
x0 = RING + CLEAR + 0.2
y0 = RING + CLEAR + 0.2
length = XR[1] + 2 * HEAD
x_strips = [x0 + i * STRIP_PITCH for i in range(5)]
heads = [resistor(x, y0, XR) for x in x_strips]
(dummy_left_bottom, dummy_left_top), (bot1_bottom, bot1_top), (top_bottom, top_top), \
    (bot2_bottom, bot2_top), (dummy_right_bottom, dummy_right_top) = heads
rect("rpm", x_strips[0] - 0.2, y0 - 0.2, x_strips[-1] + XR[0] + 0.2, y0 + length + 0.2)

ring = (0.0, 0.0, x_strips[-1] + XR[0] + 0.2 + CLEAR + RING, y0 + length + 0.2 + CLEAR + RING)
tap_ring(*ring, "psdm")


def strap(x1, x2, head):
    """A metal1 strap from x1 to x2 across the middle of a head."""
    y = (head[1] + head[3]) / 2
    rect("met1", x1, y - 0.5, x2, y + 0.5)


# vss: the dummies' heads strapped to the ring beside them; the strap from the bottom of xrbot2
# crosses the right dummy's bottom head
ring_left, ring_right = RING / 2, ring[2] - RING / 2
strap(ring_left, dummy_left_bottom[0], dummy_left_bottom)
strap(ring_left, dummy_left_top[0], dummy_left_top)
strap(bot2_bottom[2], ring_right, bot2_bottom)
strap(dummy_right_top[2], ring_right, dummy_right_top)

# fb: the bottoms of xrbot1 and xrtop
strap(bot1_bottom[2], top_bottom[0], top_bottom)

# mid: the tops of xrbot1 and xrbot2, joined in metal1 above the top of xrtop
y_mid = top_top[3] + 0.42
for head in (bot1_top, bot2_top):
    rect("met1", head[0], head[3] - 0.1, head[2], y_mid + 0.4)
rect("met1", bot1_top[0], y_mid, bot2_top[2], y_mid + 0.4)

# CFF
x_cff = ring[2] + GAP
capm = mim(x_cff, 0.0, XCFF)

# out: from the top of xrtop in metal2 to a metal3 tab on the bottom plate's left edge
x_out = (top_top[0] + top_top[2]) / 2
y_out = (top_top[1] + top_top[3]) / 2
via(x_out, y_out)
rect("met2", x_out - 0.2, y_out - 0.2, x_cff, y_out + 0.2)
rect("met2", x_cff - 1.2, y_out - 0.5, x_cff, y_out + 0.5)
cuts("via2", x_cff - 1.1, y_out - 0.4, x_cff - 0.3, y_out + 0.4, 0.2, 0.2)
rect("met3", x_cff - 1.2, y_out - 0.5, x_cff + 0.2, y_out + 0.5)

# fb: from the strap between xrbot1 and xrtop in metal2, up through a metal3 island over the
# ring's side to metal4, and onto the top plate
x_fb = (bot1_bottom[2] + top_bottom[0]) / 2
y_fb = (top_bottom[1] + top_bottom[3]) / 2
via(x_fb, y_fb)
x_via2, x_via3 = ring[2] - 0.3, ring[2] + 0.7
rect("met2", x_fb - 0.2, y_fb - 0.2, x_via2 + 0.2, y_fb + 0.2)
via2(x_via2, y_fb)
rect("met3", x_via2 - 0.25, y_fb - 0.25, x_via3 + 0.25, y_fb + 0.25)
via3(x_via3, y_fb)
rect("met4", x_via3 - 0.25, y_fb - 0.5, capm[0] + 1.0, y_fb + 0.5)

# LABELS
# the ports, and mid so that the extracted net keeps its name, on metal1
label("vss", RING / 2, ring[3] / 2)
label("fb", x_fb, y_fb + 0.35)
label("out", x_out, top_top[1] + 0.3)
label("mid", (bot1_top[2] + bot2_top[0]) / 2, y_mid + 0.2)

write(OUTPUT)
