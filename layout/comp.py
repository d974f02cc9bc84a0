"""rcosc_comp drawn as five short rows of kit devices wired mostly in li, with the feedback resistor below."""
import math

import gdstk

from layout.draw import DIFF, LI, LICON, MCON, MET1, MET2, NWELL, POLY, TAP, generate, label, name, rect, via1

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_0p35"
NSDM, PSDM = (93, 44), (94, 20)

# gate contacts on li only and no metal on the diffusion contacts, so that every short link stays in li
BARE = dict(guard=0, viasrc=0, viadrn=0, viagate=0)
UP, DOWN = dict(topc=1, botc=0), dict(topc=0, botc=1)

CELLS = {
    "comp_pfet_lvt_w1p5_l1_f4": (PLVT, dict(w=1.5, l=1, nf=4, **UP)),
    "comp_pfet_lvt_w1_l0p5": (PLVT, dict(w=1, l=0.5, **DOWN)),
    "comp_pfet_lvt_w0p5_l0p5_f2": (PLVT, dict(w=0.5, l=0.5, nf=2, **DOWN)),
    "comp_pfet_lvt_w0p75_l0p35": (PLVT, dict(w=0.75, l=0.35, **DOWN)),
    "comp_pfet_w0p84_l0p15": (PFET, dict(w=0.84, l=0.15, **UP)),
    "comp_pfet_w1p68_l0p15": (PFET, dict(w=1.68, l=0.15, **UP)),
    "comp_nfet_w0p42_l1_f2": (NFET, dict(w=0.42, l=1, nf=2, **DOWN)),
    "comp_nfet_w0p42_l0p15": (NFET, dict(w=0.42, l=0.15, **DOWN)),
    "comp_nfet_w0p84_l0p15": (NFET, dict(w=0.84, l=0.15, **DOWN)),
    "comp_nfet_lvt_w1_l0p5_f2": (NLVT, dict(w=1, l=0.5, nf=2, **DOWN)),
    "comp_nfet_w0p42_l0p5": (NFET, dict(w=0.42, l=0.5, **DOWN)),
    "comp_nfet_w1_l1_f3": (NFET, dict(w=1, l=1, nf=3, **UP)),
}
# nine bars of 33.68 um extract as 300 um, the eight bends taking 0.39 um each
RESISTORS = {
    "comp_res_l33p68_x9": (RES, dict(w=0.35, l=33.68, nx=9, snake=1)),
    "comp_res_l2p7": (RES, dict(w=0.35, l=2.7)),
}

TAP_HEIGHT = 0.17
RAIL = 0.2         # half width of a metal-1 rail


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def centre(box):
    return round((box[0] + box[2]) / 2, 3)


def turned(box, rotation):
    x0, y0, x1, y1 = box
    if rotation == "mirror":
        return (-x1, y0, -x0, y1)
    if rotation == 90:
        return (-y1, x0, -y0, x1)
    if rotation == 180:
        return (-x1, -y1, -x0, -y0)
    return box


class Part:
    """A kit cell placed at (x, y) and turned; li boxes split into contact stripes and gate pads."""

    def __init__(self, top, device, x, y, rotation=0):
        self.x, self.y, self.rotation = x, y, rotation
        if top is not None and rotation == "mirror":
            top.add(gdstk.Reference(device.cell, (x, y), rotation=math.pi, x_reflection=True))
        elif top is not None:
            top.add(gdstk.Reference(device.cell, (x, y), rotation=math.radians(rotation)))
        (x0, y0), (x1, y1) = device.box
        self.box = self.at((x0, y0, x1, y1))
        boxes = {}
        for polygon in device.cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(self.at((x0, y0, x1, y1)))
        self.taps = boxes.get(TAP, [])
        diffs = boxes.get(DIFF, [])
        lis = boxes.get(LI, [])
        if diffs:
            self.diff = diffs[0]
            inside = [b for b in lis if b[1] < self.diff[3] and b[3] > self.diff[1]]
            self.stripes = sorted(inside, key=lambda b: b[0])
            self.pads = sorted((b for b in lis if b not in inside), key=lambda b: b[0])
        else:
            # a resistor's heads are its li boxes that are no side of its ring
            self.heads = [b for b in lis if b not in self.taps]

    def at(self, box):
        return shifted(turned(box, self.rotation), self.x, self.y)


def li(top, x0, y0, x1, y1):
    rect(top, LI, x0, y0, x1, y1)


def m1(top, x0, y0, x1, y1):
    rect(top, MET1, x0, y0, x1, y1)


def contact(top, x, y):
    """li to metal 1, with a pad big enough for metal 1's least area."""
    rect(top, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    m1(top, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def jumper(top, x0, y0, x1, y1):
    """Metal 1 from one li point to another, straight or with one bend at (x1, y0)."""
    contact(top, x0, y0)
    contact(top, x1, y1)
    m1(top, min(x0, x1) - 0.115, y0 - 0.115, max(x0, x1) + 0.115, y0 + 0.115)
    m1(top, x1 - 0.115, min(y0, y1) - 0.115, x1 + 0.115, max(y0, y1) + 0.115)


def head_contacts(top, box, end):
    """Three mcons at one end of a resistor head, under a metal-1 pad."""
    x = centre(box)
    sign, edge = (-1, box[3]) if end == "top" else (1, box[1])
    for index in range(3):
        y = edge + sign * (0.17 + index * 0.36)
        rect(top, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    near, far = edge + sign * 0.055, edge + sign * 1.035
    m1(top, x - 0.145, min(near, far), x + 0.145, max(near, far))


def grid(value):
    return round(value / 0.005) * 0.005


def tap(top, x0, x1, y0, kind, gaps=()):
    """A tap strip in the style of the kit's guard rings, its li cut where other li crosses, mcons for a rail."""
    y1 = y0 + TAP_HEIGHT
    rect(top, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    edges = [x0] + [edge for gap in gaps for edge in gap] + [x1]
    for a, b in zip(edges[::2], edges[1::2]):
        rect(top, TAP, a, y0, b, y1)
        li(top, a, y0, b, y1)
        for pitch, layer in ((0.34, LICON), (0.36, MCON)):
            count = int((b - a - 0.41) // pitch) + 1
            start = grid((a + b) / 2 - (count - 1) * pitch / 2)
            for index in range(count):
                cx = start + index * pitch
                rect(top, layer, cx - 0.085, y0, cx + 0.085, y1)


def draw(folder):
    top = gdstk.Cell("rcosc_comp")
    cells = generate([(name, generator, {**BARE, **params}) for name, (generator, params) in CELLS.items()]
                     + [(name, generator, params) for name, (generator, params) in RESISTORS.items()], folder)

    def place(name, x, y, rotation=0):
        return Part(top, cells[name], x, y, rotation)

    # snap pmos: diodes outside, cross-coupled pair in one cell, a at x = 0 and b at x = 1.58
    pda = place("comp_pfet_lvt_w1_l0p5", -0.955, 0.32)                  # vddr | a | a
    cross = place("comp_pfet_lvt_w0p5_l0p5_f2", 0.79, 0.07)             # a | vddr | b, gates b and a
    pdb = place("comp_pfet_lvt_w1_l0p5", 2.535, 0.32)                   # b | b | vddr
    bias = place("comp_pfet_lvt_w1p5_l1_f4", -4.52, 0.0)                # icmp | vddr | x | vddr | nb

    # input pair under the snap pair, xn1 beside it
    pair = place("comp_nfet_lvt_w1_l0p5_f2", 0.79, -1.93)               # a | t | b, gates x and cin
    xn1 = place("comp_nfet_w0p42_l0p5", -1.085, -2.22)                  # vss | cin | x
    tail = place("comp_nfet_w1_l1_f3", 0.145, -4.21)                    # nb | vss | t | vss, gates nb

    # output stage and inverters above the vddr rail
    xp4 = place("comp_pfet_lvt_w0p75_l0p35", 0, 2.29)                   # vddr | a | d1
    xp3 = place("comp_pfet_lvt_w0p75_l0p35", 1.58, 2.29)                # vddr | b | z
    i1p = place("comp_pfet_w0p84_l0p15", 2.72, 2.605)                   # vddr | z | zn
    i2p = place("comp_pfet_w1p68_l0p15", 3.75, 2.185)                   # vddr | zn | phr
    mirror = place("comp_nfet_w0p42_l1_f2", 0.61, 3.84)                 # d1 | vss | z, gates d1
    i1n = place("comp_nfet_w0p42_l0p15", 2.72, 3.84)                    # vss | z | zn
    i2n = place("comp_nfet_w0p84_l0p15", 3.75, 4.05)                    # vss | zn | phr

    # snakes under the core, flush with its right edge; the rails and icmp run out to their left edge
    outline = Part(None, cells["comp_res_l33p68_x9"], 0, 0)
    width = outline.box[2] - outline.box[0]
    core, right = -7.8, 4.5
    left = right - 2 * width - 0.4

    # implants filled between neighbours, whose own ones stop too close together
    rect(top, PSDM, -7.37, -1.055, 4.24, 1.125)
    rect(top, PSDM, -0.59, 1.88, 4.24, 2.97)
    rect(top, NSDM, -0.95, 3.66, 4.24, 4.75)
    rect(top, NSDM, -1.75, -2.4, 1.85, -1.15)

    # n-well over both pmos rows, n-tap under the vddr rail with gaps for a and b
    rect(top, NWELL, -7.425, -0.5, 4.295, 3.155)
    vddr_tap = 1.35
    tap(top, -7.2, 3.1, vddr_tap, "n", gaps=((-0.255, 0.255), (1.325, 1.835)))
    li(top, 3.1, vddr_tap, i2p.stripes[0][2], vddr_tap + TAP_HEIGHT)
    vddr_y = vddr_tap + TAP_HEIGHT / 2
    m1(top, left, vddr_y - RAIL, 3.1, vddr_y + RAIL)

    # p-taps over the output row and under the tail
    vss_top = 4.95
    tap(top, -0.95, 4.3, vss_top, "p")
    vss_top_y = vss_top + TAP_HEIGHT / 2
    m1(top, left, vss_top_y - RAIL, 4.3, vss_top_y + RAIL)
    # xrfc's ring, drawn later, makes the tail's tap; this only puts mcons on it for the rail
    vss_bottom = -5.385
    for index in range(13):
        cx = -2.16 + index * 0.36
        rect(top, MCON, cx - 0.085, vss_bottom, cx + 0.085, vss_bottom + TAP_HEIGHT)
    vss_bottom_y = vss_bottom + TAP_HEIGHT / 2
    m1(top, -2.4, vss_bottom_y - RAIL, 2.45, vss_bottom_y + RAIL)

    # sources up to the vddr tap in li, or on metal 1 past a gate pad
    for stripe in (pda.stripes[0], cross.stripes[1], pdb.stripes[1], i1p.stripes[0]):
        li(top, stripe[0], min(stripe[3], vddr_tap), stripe[2], max(stripe[1], vddr_tap + TAP_HEIGHT))
    for stripe in (bias.stripes[1], bias.stripes[3]):
        contact(top, centre(stripe), stripe[3] - 0.2)
        m1(top, centre(stripe) - 0.115, stripe[3] - 0.2, centre(stripe) + 0.115, vddr_y)
    for part in (xp4, xp3):
        stripe = part.stripes[0]
        contact(top, centre(stripe), stripe[1] + 0.2)
        m1(top, centre(stripe) - 0.115, vddr_y, centre(stripe) + 0.115, stripe[1] + 0.2)

    # sources to the vss taps
    for stripe in (mirror.stripes[1], i1n.stripes[0], i2n.stripes[0]):
        li(top, stripe[0], stripe[3], stripe[2], vss_top + TAP_HEIGHT)
    for stripe in (tail.stripes[1], tail.stripes[3]):
        li(top, stripe[0], vss_bottom, stripe[2], stripe[1])
    stripe = xn1.stripes[0]
    contact(top, centre(stripe), stripe[1] + 0.2)
    m1(top, centre(stripe) - 0.115, vss_bottom_y, centre(stripe) + 0.115, stripe[1] + 0.2)

    # icmp: gate bar over the bias row, tied to its diode stripe, out to the left edge
    pads = bias.pads
    li(top, left, pads[0][1], pads[-1][2], pads[0][3])
    stripe = bias.stripes[0]
    li(top, stripe[0], stripe[3], stripe[2], pads[0][1])

    # a: diode pad and stripe, strap to the cross pair, down to the channel and up to xp4
    pad, stripe = pda.pads[0], pda.stripes[1]
    li(top, pad[2], pad[1], stripe[2], stripe[1])
    li(top, stripe[2], 0.1, cross.stripes[0][0], 0.27)
    a_low, a_high = -1.085, -0.915
    li(top, stripe[0], a_low, stripe[2], pad[3])
    stripe = pair.stripes[0]
    li(top, pda.stripes[1][0], a_low, stripe[2], a_high)
    li(top, stripe[0], stripe[3], stripe[2], a_low)
    pad = cross.pads[1]
    jumper(top, centre(stripe), (a_low + a_high) / 2, centre(pad), (pad[1] + pad[3]) / 2)
    stripe = cross.stripes[0]
    li(top, stripe[0], stripe[3], stripe[2], xp4.pads[0][1])

    # b: the mirror image, its channel track above a's
    pad, stripe = pdb.pads[0], pdb.stripes[0]
    li(top, stripe[0], pad[1], pad[0], stripe[1])
    li(top, cross.stripes[2][2], 0.1, stripe[0], 0.27)
    b_low, b_high = -0.745, -0.575
    li(top, stripe[0], b_low, stripe[2], pad[3])
    pad = cross.pads[0]
    li(top, pad[0], b_low, stripe[2], b_high)
    li(top, pad[0], b_low, pad[0] + 0.17, pad[3])
    stripe = pair.stripes[2]
    li(top, stripe[0], stripe[3], stripe[2], b_low)
    stripe = cross.stripes[2]
    li(top, stripe[0], stripe[3], stripe[2], xp3.pads[0][1])

    # d1: xp4's drain straight up into the mirror's first gate pad, both pads and the diode stripe
    stripe, pads = xp4.stripes[1], mirror.pads
    li(top, stripe[0], stripe[3], stripe[2], pads[0][1])
    li(top, pads[0][2], pads[0][1], pads[1][0], pads[0][3])
    stripe = mirror.stripes[0]
    li(top, stripe[0], pads[0][1], pads[0][0], stripe[1])

    # z: xp3's drain up beside the mirror's pad into its drain, across to the first inverter's gates
    low, high = xp3.stripes[1], mirror.stripes[2]
    column = pads[1][2] + 0.17
    li(top, column, low[3] - 0.2, column + 0.17, high[1] + 0.2)
    li(top, low[0], low[3] - 0.2, column + 0.17, low[3])
    gate_low, gate_high = i1p.pads[0], i1n.pads[0]
    li(top, column, gate_low[1], gate_low[0], gate_low[3])
    li(top, gate_low[0], gate_low[1], gate_low[2], gate_high[3])
    for low, high in ((i1p, i1n), (i2p, i2n)):
        rect(top, POLY, low.pads[0][0], low.pads[0][3], low.pads[0][2], high.pads[0][1])

    # zn and phr: drains joined on metal 1 past the gate pads; zn into the second inverter's gates
    for low, high in ((i1p, i1n), (i2p, i2n)):
        x = centre(low.stripes[1])
        contact(top, x, low.stripes[1][3] - 0.15)
        contact(top, x, high.stripes[1][1] + 0.15)
        m1(top, x - 0.115, low.stripes[1][3] - 0.15, x + 0.115, high.stripes[1][1] + 0.15)
    gate_low, gate_high = i2p.pads[0], i2n.pads[0]
    li(top, gate_low[0], gate_low[1], gate_low[2], gate_high[3])
    x = centre(i1p.stripes[1])
    landing = i1p.pads[0][2] + 0.17 + 0.085
    y = (gate_low[1] + gate_low[3]) / 2
    contact(top, landing, y)
    m1(top, x - 0.115, y - 0.145, landing + 0.145, y + 0.145)
    li(top, landing - 0.085, gate_low[1], gate_low[0], gate_low[3])
    phr_y = i2n.stripes[1][1] + 0.15
    m1(top, centre(i2n.stripes[1]), phr_y - 0.115, right, phr_y + 0.115)

    # x: bias drain and xn1's drain on metal 1 under the channel, xn1's drain into xna's gate pad
    x_y = -1.485
    stripe = bias.stripes[2]
    li(top, stripe[0], x_y - 0.145, stripe[2], stripe[1])
    stripe = xn1.stripes[1]
    li(top, stripe[0], stripe[3], stripe[2], x_y + 0.145)
    jumper(top, centre(bias.stripes[2]), x_y, centre(stripe), x_y)
    pad = xn1.pads[0]
    li(top, pad[2] + 0.17, pair.pads[0][1], pad[2] + 0.34, stripe[1] + 0.25)
    li(top, pad[2] + 0.17, pair.pads[0][1], pair.pads[0][0], pair.pads[0][3])

    # cin: xn1's gate pad down to its track, along under xna, up into xnbb's gate pad
    cin_low, cin_high = -3.105, -2.935
    li(top, pad[0], cin_low, pad[0] + 0.17, pad[1])
    cin_end = 2.885
    li(top, pad[0], cin_low, cin_end, cin_high)
    gate = pair.pads[1]
    li(top, centre(gate) - 0.085, cin_low, centre(gate) + 0.085, gate[1])

    # t: pair's common source down to the tail on metal 1
    high, low = pair.stripes[1], tail.stripes[2]
    jumper(top, centre(high), high[1] + 0.15, centre(low), low[3] - 0.15)

    # nb: bias drain down to the tail's diode stripe and its gate bar
    stripe, pads = tail.stripes[0], tail.pads
    li(top, pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    li(top, stripe[0] - 0.15, stripe[3], pads[0][0], pads[0][3])
    high = bias.stripes[4]
    li(top, high[0], stripe[3], high[2], high[1])

    # feedback resistor: xrfc under the tail with its ring on the tail's tap, the two snakes below it
    xrfc = place("comp_res_l2p7", 0.45, -6.04, 90)
    fb_head, cin_head = sorted(xrfc.heads, key=lambda b: b[0])
    ring_bottom = min(b[1] for b in xrfc.taps)

    # the snakes fold the chain back: x and fb heads on top, xm at the bottom, whose load speeds the loop
    snake_y = ring_bottom - 0.6 - outline.box[3]
    xrfb = place("comp_res_l33p68_x9", right - outline.box[2], snake_y, "mirror")
    xrfa = place("comp_res_l33p68_x9", xrfb.x - width - 0.4, snake_y)
    x_head, a_low = sorted(xrfa.heads, key=lambda b: -b[3])
    fb_low, b_low = sorted(xrfb.heads, key=lambda b: -b[3])
    for head in (x_head, fb_low):
        head_contacts(top, head, "top")
    for head in (a_low, b_low):
        head_contacts(top, head, "bottom")

    # cin down on metal 1 into xrfc's head, and out to the right edge
    cin_y = (cin_low + cin_high) / 2
    contact(top, cin_end - 0.085, cin_y)
    m1(top, cin_end - 0.2, (cin_head[1] + cin_head[3]) / 2, cin_end + 0.03, cin_y)
    m1(top, cin_end - 0.2, cin_y - 0.115, right, cin_y + 0.115)

    # fb and x straight down on metal 1, xm along the bottom
    m1(top, centre(fb_low) - 0.145, fb_low[3] - 0.5, centre(fb_low) + 0.145, fb_head[1] + 0.2)
    m1(top, centre(fb_low) - 0.145, fb_head[1] + 0.2, centre(fb_head) + 0.145, fb_head[1] + 0.49)
    x = centre(bias.stripes[2])
    m1(top, x - 0.115, x_head[3] - 0.5, x + 0.115, x_y)
    m1(top, centre(x_head) - 0.145, x_head[3] - 0.5, x + 0.115, x_head[3] - 0.21)
    xm_y = a_low[1] - 0.6
    for head in (a_low, b_low):
        m1(top, centre(head) - 0.145, xm_y - 0.115, centre(head) + 0.145, head[1] + 0.5)
    m1(top, centre(a_low) - 0.145, xm_y - 0.115, centre(b_low) + 0.145, xm_y + 0.115)

    # resistor rings tied to each other and to xrfc's, which lies on the tail's tap
    gap = (xrfa.box[2] + xrfb.box[0]) / 2
    y = (xrfb.box[1] + xrfb.box[3]) / 2
    contact(top, gap - 0.41, y)
    contact(top, gap + 0.41, y)
    m1(top, gap - 0.41, y - 0.115, gap + 0.41, y + 0.115)
    x = 3.0
    top_ring = max(xrfb.taps, key=lambda b: b[3])
    contact(top, x, (top_ring[1] + top_ring[3]) / 2)
    contact(top, x, ring_bottom + 0.085)
    m1(top, x - 0.115, (top_ring[1] + top_ring[3]) / 2, x + 0.115, ring_bottom + 0.085)

    # vss rails joined on metal 2 along the left edge
    via1(top, -2.25, vss_bottom_y)
    via1(top, core + 0.2, vss_top_y)
    rect(top, MET2, core + 0.04, vss_bottom_y - 0.16, -2.09, vss_bottom_y + 0.16)
    rect(top, MET2, core + 0.04, vss_bottom_y - 0.16, core + 0.36, vss_top_y + 0.16)

    # inner nets that the loop and jitter benches probe
    name(top, "FB", MET1, centre(fb_low), fb_head[1] + 0.3)
    name(top, "XM", MET1, centre(a_low), xm_y)

    # ports
    label(top, "VDDR", MET1, left + 0.1, vddr_y)
    label(top, "VSS", MET1, left + 0.1, vss_top_y)
    label(top, "PHR", MET1, right - 0.1, phr_y)
    label(top, "CIN", MET1, right - 0.1, cin_y)
    contact(top, left + 0.2, (bias.pads[0][1] + bias.pads[0][3]) / 2)
    label(top, "ICMP", MET1, left + 0.2, (bias.pads[0][1] + bias.pads[0][3]) / 2)
    return top
