import math

import gdstk

from .draw import DIFF, MCON, MET1, MET2, MET3, NWELL, VIA1, VIA1_PAD, VIA2, VIA2_PAD, generate, label, rect

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
UP = dict(topc=1, botc=0, viagl=100)
DOWN = dict(topc=0, botc=1, viagl=100)
RIGHT_RING = dict(viagl=0, viagr=100)

# w=2 is none of the kit's fixed widths, but the 0p35 generator draws any width it is given
SEGMENTS = {5: 97.41, 4: 49.54, 3: 22.63, 2: 11.01, 1: 5.19, 0: 2.29}
BITS = (4, 3, 2, 1, 0)

PITCH = 0.55      # track to track, with room for via-2 pads on neighbouring levels
EDGE = 0.4        # channel edge to its outer track
TRACK = 0.2
SPACE = {MET1: 0.14, MET2: 0.14, MET3: 0.3}

STRIP = 4.6       # resistor pitch, each trim switch sitting under its own segment
DRIVE = 2.6       # gate driver pitch
GAP = 0.4         # between the boxes of a row of nmos
RIGHT = 27.9      # right edge, where the side ports end
WELL_RING = 1.03  # n-well ring inside the deep n-well's edge
N_CLEAR = 0.34    # n+ diffusion to n-well
P_CLEAR = 0.13    # p tap to n-well
DUMMY_GAP = 0.6   # the island's n-well to the dummy's box


def snap(value):
    return round(value / 0.005) * 0.005


def tag(value):
    return f"{value:g}".replace(".", "p")


def kinds():
    table = {
        # one finger, as the schematic's junctions assume, and the least gate poly over the well
        "gm_nfet_lvt_w10_l1": (NFET_LVT, dict(w=10, l=1, nf=1, topc=1, botc=0, guard=0)),
        "gm_nfet_w1_l0p15": (NFET, dict(w=1, l=0.15, **DOWN)),
        "gm_nfet_w0p84_l0p5": (NFET, dict(w=0.84, l=0.5, **DOWN)),
        "gm_nfet_lvt_w1p36_l0p5": (NFET_LVT, dict(w=1.36, l=0.5, topc=1, botc=0, viagr=100)),
        "gm_nfet_w0p42_l0p15": (NFET, dict(w=0.42, l=0.15, **UP)),
        "gm_nfet_w0p42_l0p15_right": (NFET, dict(UP, w=0.42, l=0.15, **RIGHT_RING)),
        "gm_pfet_w0p84_l0p15": (PFET, dict(w=0.84, l=0.15, **DOWN)),
        "gm_pfet_w0p84_l0p15_right": (PFET, dict(DOWN, w=0.84, l=0.15, **RIGHT_RING)),
        "gm_pfet_lvt_w0p84_l0p35": (PFET_LVT, dict(w=0.84, l=0.35, **DOWN)),
        "gm_nfet_lvt_w20_l0p15": (NFET_LVT, dict(w=20, l=0.15, **DOWN)),
    }
    for length in SEGMENTS.values():
        table[f"gm_res_w2_l{tag(length)}"] = ("sky130_fd_pr__res_high_po_0p35", dict(w=2, l=length, viagl=100))
    return table


def turned(box):
    """A box about a device's origin once the device is turned a quarter clockwise."""
    x0, y0, x1, y1 = box
    return (y0, -x1, y1, -x0)


def gap(a, b):
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


class Sheet:
    """The top cell, with every metal shape kept by net to catch shorts before sign-off."""

    def __init__(self, cell_name):
        self.cell = gdstk.Cell(cell_name)
        self.shapes = []

    def put(self, layer, net, x0, y0, x1, y1):
        box = tuple(snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        rect(self.cell, layer, *box)
        self.shapes.append((layer, net, box))

    def via(self, net, x, y, lower, upper, hole, pad, size, cut=True):
        x, y, half = snap(x), snap(y), pad / 2
        self.put(lower, net, x - half, y - half, x + half, y + half)
        self.put(upper, net, x - half, y - half, x + half, y + half)
        if cut:
            rect(self.cell, hole, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, net, x, y, cut=True):
        self.via(net, x, y, MET1, MET2, VIA1, VIA1_PAD, 0.15, cut)

    def via2(self, net, x, y, cut=True):
        self.via(net, x, y, MET2, MET3, VIA2, VIA2_PAD, 0.2, cut)

    def place(self, device, x, y, terminals=(), turn=False):
        """Device with its origin at (x, y), turned a quarter clockwise if asked; terminals are (box about the
        origin as placed, net) in metal 1."""
        self.cell.add(gdstk.Reference(device.cell, (x, y), rotation=-math.pi / 2 if turn else 0))
        for (x0, y0, x1, y1), net in terminals:
            self.shapes.append((MET1, net, (x0 + x, y0 + y, x1 + x, y1 + y)))

    def check(self):
        for i, (layer, net, box) in enumerate(self.shapes):
            for other_layer, other_net, other in self.shapes[i + 1:]:
                if layer == other_layer and net != other_net and gap(box, other) < SPACE[layer] - 1e-6:
                    raise ValueError(f"{net} and {other_net} too close on {layer}: {box} {other}")


class Channel:
    """Horizontal metal-2 tracks between two rows, one line of nets per level, top level first. A net in
    `local` has its track on metal 1 instead, for stubs only, with no vias."""

    def __init__(self, levels, local=()):
        self.levels, self.local = levels, set(local)
        self.height = 2 * EDGE + (len(levels) - 1) * PITCH
        self.stubs, self.joins, self.lands, self.spans = [], [], [], {}

    def place(self, bottom):
        self.bottom, self.top = bottom, bottom + self.height
        return self.top

    def y(self, net):
        level = next(i for i, nets in enumerate(self.levels) if net in nets)
        return self.top - EDGE - level * PITCH

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def stub(self, net, x, y, width=0.23, layer=MET1):
        """A vertical wire from a terminal at (x, y) to the net's track."""
        self.stubs.append((net, x, y, width, layer))
        self.reach(net, x)

    def join(self, net, x):
        """A via to a metal-1 wire that crosses the track at x."""
        self.joins.append((net, x))
        self.reach(net, x)

    def land(self, net, x):
        """A via to a metal-3 line at x."""
        self.lands.append((net, x))
        self.reach(net, x)

    def draw(self, sheet):
        vias = {}
        for net, x, y, width, layer in self.stubs:
            track = self.y(net)
            sheet.put(layer, net, x - width / 2, y, x + width / 2, track)
            if layer == MET2:
                sheet.via1(net, x, y)
            elif net not in self.local:
                vias.setdefault(net, []).append((snap(x), 1))
        for net, x in self.joins:
            vias.setdefault(net, []).append((snap(x), 1))
        for net, x in self.lands:
            vias.setdefault(net, []).append((snap(x), 2))

        # vias closer than a pad and a space share one pad, and keep only the cuts that are far enough apart
        for net, found in vias.items():
            track = snap(self.y(net))
            found.sort()
            groups = [[found[0]]]
            for x, kind in found[1:]:
                if x - groups[-1][-1][0] < 0.51:
                    groups[-1].append((x, kind))
                else:
                    groups.append([(x, kind)])
            for group in groups:
                last = {1: -1e9, 2: -1e9}
                for x, kind in group:
                    keep = x - last[kind] >= (0.32 if kind == 1 else 0.37)
                    (sheet.via1 if kind == 1 else sheet.via2)(net, x, track, cut=keep)
                    if keep:
                        last[kind] = x
                if len(group) > 1:
                    sheet.put(MET2, net, group[0][0] - 0.185, track - 0.185, group[-1][0] + 0.185, track + 0.185)
                    ones = [x for x, kind in group if kind == 1]
                    if len(ones) > 1:
                        sheet.put(MET1, net, ones[0] - 0.16, track - 0.16, ones[-1] + 0.16, track + 0.16)
        for net, (low, high) in self.spans.items():
            track = self.y(net)
            if net in self.local:
                sheet.put(MET1, net, low - 0.145, track - 0.115, high + 0.145, track + 0.115)
            else:
                sheet.put(MET2, net, low, track - TRACK / 2, high, track + TRACK / 2)


def line(sheet, net, x, channels, top=None):
    """A metal-3 vertical at x through the net's track in each channel."""
    ys = [channel.y(net) for channel in channels] + ([top] if top is not None else [])
    for channel in channels:
        channel.land(net, x)
    sheet.put(MET3, net, x - 0.15, min(ys) - 0.185, x + 0.15, max(ys) + 0.185)


def mount(sheet, device, x, bottom, nets, gate, ring, sd_to, gate_to):
    """A device with its box bottom at `bottom`; stripes and ring wired to sd_to, gate pads to gate_to.
    A stripe whose net is given as (net,) is left for local wiring. Returns the stripes' boxes as placed."""
    y = bottom - device.box[0][1]
    names = [net[0] if isinstance(net, tuple) else net for net in nets]
    terminals = list(zip(device.sd, names)) + [(box, gate) for box in device.gate] + [(device.ring[0], ring)]
    sheet.place(device, x, y, terminals)
    wired = [(box, net) for box, net in zip(device.sd, nets) if not isinstance(net, tuple)]
    for channel, items in ((sd_to, wired + [(device.ring[0], ring)]),
                           (gate_to, [(box, gate) for box in device.gate])):
        for (x0, y0, x1, y1), net in items:
            start = y + (y1 - min(0.1, (y1 - y0) / 2) if channel.bottom > y + y1 else y0 + min(0.1, (y1 - y0) / 2))
            channel.stub(net, x + (x0 + x1) / 2, start, min(x1 - x0, 0.29))
    return [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in device.sd]


def draw(folder):
    table = kinds()
    devices = generate([(cell, generator, params) for cell, (generator, params) in table.items()], folder)
    m1 = devices["gm_nfet_lvt_w10_l1"]

    # m1 lies on its side with its gate contact to the right, out over the n-well ring, so that only the
    # least poly sits over the well; one tap runs along the source side and none along the drain
    (x0, y0), (x1, y1) = next(p.bounding_box() for p in m1.cell.polygons if (p.layer, p.datatype) == DIFF)
    diff = turned((x0, y0, x1, y1))
    bar = (diff[0], diff[1] - N_CLEAR - 0.17, diff[2], diff[1] - N_CLEAR)
    well = (diff[0] - N_CLEAR, bar[1] - P_CLEAR, diff[2] + N_CLEAR, diff[3] + N_CLEAR)
    island_w = round(well[2] - well[0] + 2 * WELL_RING, 3)
    island_h = round(well[3] - well[1] + 2 * WELL_RING, 3)
    vddr_tap = (round(island_w - 0.055, 3), 0.5, round(island_w + 0.115, 3), round(island_h / 2 - 0.8, 3))
    devices.update(generate([("gm_island", "deep_nwell_draw", dict(w=island_w, h=island_h, mcon=[vddr_tap])),
                             ("gm_well_tap", "subconn_draw",
                              dict(w=round(bar[2] - bar[0], 3), h=round(bar[3] - bar[1], 3)))], folder))
    island = devices["gm_island"]
    sheet = Sheet("rcosc_gm")

    drive_low = Channel([[f"{net}{k}" for k in BITS for net in "BG"], ["VSS"]])
    drive_mid = Channel([[f"TRIM{k}"] for k in BITS] + [[f"B{k}" for k in BITS]])
    gates = Channel([[f"G{k}" for k in BITS], [f"B{k}" for k in BITS], ["VTG"]])
    taps = Channel([["T4"], ["T3"], ["T2"], ["T1"], ["T0"], ["VSS"]])
    source = Channel([["VDDR"], ["VS"], ["PW"], ["PWB"], ["VSS"]])
    phase = Channel([["PHN", "PHBN"], ["PH"], ["VDDR"]], local=["PHN", "PHBN"])
    inputs = Channel([["PHN", "PH"], ["PHB"], ["PHBN"]])
    ground = Channel([["VSS"]])

    nmos = devices["gm_nfet_w0p42_l0p15"]
    pmos_drive = devices["gm_pfet_lvt_w0p84_l0p35"]
    pmos_nor = devices["gm_pfet_w0p84_l0p15"]
    trim = devices["gm_nfet_lvt_w20_l0p15"]
    dummy = devices["gm_nfet_lvt_w1p36_l0p5"]
    segment = {bit: devices[f"gm_res_w2_l{tag(length)}"] for bit, length in SEGMENTS.items()}
    centre = {bit: 1.8 + (5 - bit) * STRIP for bit in SEGMENTS}

    # rows from the bottom up
    y = drive_low.place(0)
    drive_n_bottom, y = y, y + nmos.height
    y = drive_mid.place(y)
    drive_p_bottom, y = y, y + pmos_drive.height
    y = gates.place(y)
    trim_bottom, y = y, y + trim.height
    y = taps.place(y)
    strip_bottom = y
    source.place(strip_bottom + segment[5].height)
    island_x, island_y = 0.45, source.top + 0.4
    body_height = max(devices[k].height for k in ("gm_nfet_w1_l0p15", "gm_nfet_w0p84_l0p5"))
    phase.place(source.bottom - body_height - phase.height)
    nor_p_bottom = phase.bottom - pmos_nor.height
    inputs.place(nor_p_bottom - inputs.height)
    nor_n_bottom = inputs.bottom - nmos.height
    ground.place(nor_n_bottom - ground.height)
    top = island_y + island_h + 1.0

    # gate drivers on vtg, two inverters a bit
    for i, (bit, stage) in enumerate((bit, stage) for bit in BITS for stage in "AB"):
        x = 1.5 + i * DRIVE
        gate = f"TRIM{bit}" if stage == "A" else f"B{bit}"
        low, high = (f"B{bit}", "VSS") if stage == "A" else ("VSS", f"G{bit}")
        mount(sheet, nmos, x, drive_n_bottom, [low, high], gate, "VSS", drive_low, drive_mid)
        low, high = (f"B{bit}", "VTG") if stage == "A" else ("VTG", f"G{bit}")
        mount(sheet, pmos_drive, x, drive_p_bottom, [low, high], gate, "VTG", gates, drive_mid)
    rect(sheet.cell, NWELL, 1.5 - pmos_drive.width / 2, drive_p_bottom,
         1.5 + 9 * DRIVE + pmos_drive.width / 2, drive_p_bottom + pmos_drive.height)
    for k, bit in enumerate(BITS):
        x = 1.5 + 2 * k * DRIVE
        line(sheet, f"B{bit}", x - 0.27, [drive_low, drive_mid, gates])
        line(sheet, f"G{bit}", x + DRIVE + 0.27, [drive_low, gates])

    # trim switches, each under the segment it shorts
    for bit in BITS:
        low = f"T{bit - 1}" if bit else "VSS"
        mount(sheet, trim, centre[bit], trim_bottom, [f"T{bit}", low], f"G{bit}", "VSS", taps, gates)

    # segments with their bottom ends on the tap tracks and their top ends brought down on metal 3
    ends = {5: ("T4", "VS"), 4: ("T4", "T3"), 3: ("T3", "T2"), 2: ("T2", "T1"), 1: ("T1", "T0"), 0: ("T0", "VSS")}
    for bit, device in segment.items():
        x = centre[bit]
        y = strip_bottom - device.box[0][1]
        pads = sorted((b for b in device.sd if b[0] > -1.2), key=lambda b: b[1])
        ring = next(b for b in device.sd if b[0] <= -1.2)
        (bottom_net, top_net) = ends[bit]
        sheet.place(device, x, y, [(pads[0], bottom_net), (pads[1], top_net), (ring, "VSS")])
        taps.stub(bottom_net, x, y + pads[0][1] + 0.1, 0.5)
        taps.stub("VSS", x + (ring[0] + ring[2]) / 2, y + ring[1] + 0.1)
        if bit == 5:
            source.stub(top_net, x, y + pads[1][3] - 0.1, 0.5)
        else:
            top_pad = y + (pads[1][1] + pads[1][3]) / 2
            sheet.via1(top_net, x, top_pad)
            sheet.via2(top_net, x, top_pad)
            line(sheet, top_net, x, [taps], top=top_pad)

    # nor gates on vddr, a column each with the pmos over the nmos on one gate net, and each output drawn in the
    # gap beside its own column so that it runs beside no gate of the other output
    columns = [5.1 + i * DRIVE for i in range(4)]
    pmos_right, nmos_right = devices["gm_pfet_w0p84_l0p15_right"], devices["gm_nfet_w0p42_l0p15_right"]
    nor = [("PHB", (pmos_nor, ["VDDR", ("NA",)]), (nmos, ["VSS", ("PHN",)])),
           ("PHBN", (pmos_right, ["PHN", ("NA",)]), (nmos_right, [("PHN",), "VSS"])),
           ("PHN", (pmos_nor, [("NB",), "PHBN"]), (nmos, ["VSS", ("PHBN",)])),
           ("PH", (pmos_nor, [("NB",), "VDDR"]), (nmos_right, [("PHBN",), "VSS"]))]
    stripes = []
    for x, (gate, (upper, up_nets), (lower, down_nets)) in zip(columns, nor):
        stripes.append((mount(sheet, upper, x, nor_p_bottom, up_nets, gate, "VDDR", phase, inputs),
                        mount(sheet, lower, x, nor_n_bottom, down_nets, gate, "VSS", ground, inputs)))
    rect(sheet.cell, NWELL, columns[0] - pmos_nor.width / 2, nor_p_bottom,
         columns[-1] + pmos_nor.width / 2, nor_p_bottom + pmos_nor.height)

    # series nodes on metal 2 across the top of the pmos stripes
    for net, a, b in (("NA", stripes[0][0][1], stripes[1][0][1]), ("NB", stripes[2][0][0], stripes[3][0][0])):
        y = a[3] - 0.16
        sheet.via1(net, (a[0] + a[2]) / 2, y)
        sheet.via1(net, (b[0] + b[2]) / 2, y)
        sheet.put(MET2, net, (a[0] + a[2]) / 2, y - TRACK / 2, (b[0] + b[2]) / 2, y + TRACK / 2)

    # outputs: the pmos drain and both nmos drains joined by one wire down the middle of the gap
    outputs = (("PHN", stripes[1][0][0], stripes[0][1][1], stripes[1][1][0], (columns[0] + columns[1]) / 2),
               ("PHBN", stripes[2][0][1], stripes[2][1][1], stripes[3][1][0], (columns[2] + columns[3]) / 2))
    for net, drain, left_drain, right_drain, x in outputs:
        upper = (min(drain[0], x - 0.115), drain[1], max(drain[2], x + 0.115), drain[1] + 0.23)
        lower = (left_drain[0], left_drain[1], right_drain[2], left_drain[1] + 0.23)
        for box in (upper, lower, (x - 0.115, lower[1], x + 0.115, upper[3])):
            sheet.put(MET1, net, *box)
        inputs.join(net, x)

    # body, dummy and charge-cancel switches under the source channel, each pair of gates right over the
    # pmos drain that drives it
    phn_x = (stripes[1][0][0][0] + stripes[1][0][0][2]) / 2
    phbn_x = (stripes[2][0][1][0] + stripes[2][0][1][2]) / 2
    body = [(phn_x - 2.4, "gm_nfet_w1_l0p15", ["VS", "PWB"], "PHN"),
            (phn_x, "gm_nfet_w1_l0p15", ["VSS", "PW"], "PHN"),
            (phbn_x, "gm_nfet_w1_l0p15", ["PW", "VS"], "PHBN"),
            (phbn_x + 2.4, "gm_nfet_w1_l0p15", ["PWB", "VSS"], "PHBN"),
            (phbn_x + 2.4 + 1.0 + GAP + 1.175, "gm_nfet_w0p84_l0p5", ["VS", "VS"], "PH")]
    for x, cell, nets, gate in body:
        mount(sheet, devices[cell], x, phase.top, nets, gate, "VSS", source, phase)

    # m1 in its own p-well over deep n-well: drain up, source down, gate right, well tap contact down to the
    # body switches, so that vc and pw leave the island on opposite sides
    sheet.place(island, island_x, island_y, [(island.sd[0], "VDDR")])
    tap = island.sd[0]
    source.stub("VDDR", island_x + (tap[0] + tap[2]) / 2, island_y + tap[1] + 0.1)
    mx, my = island_x + WELL_RING - well[0], island_y + WELL_RING - well[1]
    drain_stripe, source_stripe = (turned(box) for box in m1.sd)
    pad = turned(m1.gate[0])
    sheet.place(m1, mx, my, [(drain_stripe, "CIN"), (source_stripe, "VS"), (pad, "VC")], turn=True)
    sheet.place(devices["gm_well_tap"], mx + bar[0], my + bar[1])
    # source down on metal 2, over the tap, right above the source stripes of the switches
    for x in (body[0][0] - 0.22, body[2][0] + 0.22):
        source.stub("VS", x, my + (source_stripe[1] + source_stripe[3]) / 2, layer=MET2)
    x, y = snap((phn_x + phbn_x) / 2), snap(my + (bar[1] + bar[3]) / 2)
    rect(sheet.cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.put(MET1, "PW", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
    source.stub("PW", x, y)
    cin_x = snap(mx - 2.0)
    sheet.put(MET1, "CIN", cin_x - 0.115, my + drain_stripe[3] - 0.1, cin_x + 0.115, top)
    sheet.via1("CIN", cin_x, top - 0.16)

    # dummy beside the island with its gate level with m1's, then vc straight up to the edge
    dummy_x = snap(max(island_x + island_w + 0.4 + DUMMY_GAP + dummy.width / 2, body[-1][0] + 1.4))
    dummy_pad = dummy.gate[0]
    dummy_y = snap(my - (dummy_pad[1] + dummy_pad[3]) / 2)
    dummy_ring = dummy.ring[0]
    sheet.place(dummy, dummy_x, dummy_y, list(zip(dummy.sd, ["PWB", "PWB"])) + [(dummy_pad, "VC"), (dummy_ring, "VSS")])
    for (x0, y0, x1, y1), net in list(zip(dummy.sd, ["PWB", "PWB"])) + [(dummy_ring, "VSS")]:
        source.stub(net, dummy_x + (x0 + x1) / 2, dummy_y + y0 + 0.1)
    sheet.put(MET1, "VC", mx + pad[0], my - 0.115, dummy_x, my + 0.115)
    sheet.put(MET1, "VC", dummy_x - 0.115, my - 0.115, dummy_x + 0.115, top)
    sheet.via1("VC", dummy_x, top - 0.185)
    sheet.via2("VC", dummy_x, top - 0.185)
    sheet.put(MET3, "VC", dummy_x - 0.185, top - 0.72, dummy_x + 0.185, top)

    # links between channels
    line(sheet, "PH", columns[3] + 0.7, [inputs, phase])
    line(sheet, "VDDR", RIGHT - 1.2, [phase, source])
    line(sheet, "VSS", RIGHT - 0.4, [drive_low, taps, ground, source])

    # ports
    for channel, nets in ((drive_mid, [f"TRIM{k}" for k in BITS]), (gates, ["VTG"]), (inputs, ["PHB", "PH"]),
                          (phase, ["VDDR"])):
        for net in nets:
            channel.reach(net, RIGHT - 0.2)
            label(sheet.cell, net, MET2, RIGHT - 0.3, channel.y(net))
    for channel in (drive_low, drive_mid, gates, taps, source, phase, inputs, ground):
        channel.draw(sheet)
    label(sheet.cell, "VSS", MET2, 13.0, drive_low.y("VSS"))
    label(sheet.cell, "VC", MET3, dummy_x, top - 0.185)
    label(sheet.cell, "CIN", MET2, cin_x, top - 0.16)
    sheet.check()
    return sheet.cell
