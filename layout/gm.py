import gdstk

from .draw import MET1, MET2, MET3, NWELL, generate, label, rect

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
UP = dict(topc=1, botc=0, viagl=100)
DOWN = dict(topc=0, botc=1, viagl=100)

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
RING_MARGIN = 1.53  # m1's ring to the deep n-well edge, for 1.03 um of n-well ring and 0.5 um clear of the hole
DEEP_SPACE = 4.5  # any other n-well to the deep n-well


def snap(value):
    return round(value / 0.005) * 0.005


def tag(value):
    return f"{value:g}".replace(".", "p")


def kinds():
    table = {
        "gm_nfet_lvt_w10_l1": (NFET_LVT, dict(w=2.5, l=1, nf=4, topc=0, botc=1, viagb=100)),
        "gm_nfet_w1_l0p15": (NFET, dict(w=1, l=0.15, **UP)),
        "gm_nfet_w0p84_l0p5": (NFET, dict(w=0.84, l=0.5, **UP)),
        "gm_nfet_lvt_w1p36_l0p5": (NFET_LVT, dict(w=1.36, l=0.5, **UP)),
        "gm_nfet_w0p42_l0p15": (NFET, dict(w=0.42, l=0.15, **UP)),
        "gm_pfet_w0p84_l0p15": (PFET, dict(w=0.84, l=0.15, **DOWN)),
        "gm_pfet_lvt_w0p84_l0p35": (PFET_LVT, dict(w=0.84, l=0.35, **DOWN)),
        "gm_nfet_lvt_w20_l0p15": (NFET_LVT, dict(w=20, l=0.15, **DOWN)),
    }
    for length in SEGMENTS.values():
        table[f"gm_res_w2_l{tag(length)}"] = ("sky130_fd_pr__res_high_po_0p35", dict(w=2, l=length, viagl=100))
    return table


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

    def via1(self, net, x, y, cut=True):
        x, y = snap(x), snap(y)
        self.put(MET1, net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.put(MET2, net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        if cut:
            rect(self.cell, (68, 44), x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, net, x, y, cut=True):
        x, y = snap(x), snap(y)
        self.put(MET2, net, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.put(MET3, net, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        if cut:
            rect(self.cell, (69, 44), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def place(self, device, x, y, terminals=()):
        """Device with its origin at (x, y); terminals are (box about the origin, net) in metal 1."""
        self.cell.add(gdstk.Reference(device.cell, (x, y)))
        for (x0, y0, x1, y1), net in terminals:
            self.shapes.append((MET1, net, (x0 + x, y0 + y, x1 + x, y1 + y)))

    def check(self):
        for i, (layer, net, box) in enumerate(self.shapes):
            for other_layer, other_net, other in self.shapes[i + 1:]:
                if layer == other_layer and net != other_net and gap(box, other) < SPACE[layer] - 1e-6:
                    raise ValueError(f"{net} and {other_net} too close on {layer}: {box} {other}")


class Channel:
    """Horizontal metal-2 tracks between two rows, one line of nets per level, top level first."""

    def __init__(self, levels):
        self.levels = levels
        self.height = 2 * EDGE + (len(levels) - 1) * PITCH
        self.stubs, self.lands, self.spans = [], [], {}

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
            else:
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
            sheet.put(MET2, net, low, track - TRACK / 2, high, track + TRACK / 2)


def line(sheet, net, x, channels, top=None):
    """A metal-3 vertical at x through the net's track in each channel."""
    ys = [channel.y(net) for channel in channels] + ([top] if top is not None else [])
    for channel in channels:
        channel.land(net, x)
    sheet.put(MET3, net, x - 0.15, min(ys) - 0.185, x + 0.15, max(ys) + 0.185)


def mount(sheet, device, x, bottom, nets, gate, ring, sd_to, gate_to):
    """A device with its box bottom at `bottom`; stripes and ring wired to sd_to, gate pads to gate_to."""
    y = bottom - device.box[0][1]
    terminals = list(zip(device.sd, nets)) + [(box, gate) for box in device.gate] + [(device.ring[0], ring)]
    sheet.place(device, x, y, terminals)
    for channel, items in ((sd_to, list(zip(device.sd, nets)) + [(device.ring[0], ring)]),
                           (gate_to, [(box, gate) for box in device.gate])):
        for (x0, y0, x1, y1), net in items:
            start = y + (y1 - min(0.1, (y1 - y0) / 2) if channel.bottom > y + y1 else y0 + min(0.1, (y1 - y0) / 2))
            channel.stub(net, x + (x0 + x1) / 2, start, min(x1 - x0, 0.29))


def draw(folder):
    table = kinds()
    devices = generate([(cell, generator, params) for cell, (generator, params) in table.items()], folder)
    m1 = devices["gm_nfet_lvt_w10_l1"]
    (mx0, my0), (mx1, my1) = m1.box
    island_w = mx1 - mx0 + 2 * RING_MARGIN
    island_h = my1 - my0 + 2 * RING_MARGIN
    devices.update(generate([("gm_island", "deep_nwell_draw",
                              dict(w=round(island_w, 3), h=round(island_h, 3),
                                   mcon=[(-0.115, 0.5, 0.055, round(island_h - 0.5, 3))]))], folder))
    island = devices["gm_island"]
    sheet = Sheet("rcosc_gm")

    drive_low = Channel([[f"{net}{k}" for k in BITS for net in "BG"], ["VSS"]])
    drive_mid = Channel([[f"TRIM{k}"] for k in BITS] + [[f"B{k}" for k in BITS]])
    gates = Channel([[f"G{k}" for k in BITS], [f"B{k}" for k in BITS], ["VTG"]])
    taps = Channel([["T4"], ["T3"], ["T2"], ["T1"], ["T0"], ["VSS"]])
    nor_low = Channel([["PHN", "PHBN"], ["VSS"]])
    nor_mid = Channel([["PHB"], ["PHBN"], ["PH"], ["PHN"]])
    # vss runs between vs and the switched wells, and no gate net runs beside vc
    source = Channel([["VS"], ["VSS"], ["PWB"], ["PW"], ["VDDR"], ["NA", "NB"], ["PHN"], ["PHBN"]])
    control = Channel([["VC"], ["PH"], ["PHN"], ["PHBN"]])
    drain = Channel([["CIN"]])

    nmos = devices["gm_nfet_w0p42_l0p15"]
    pmos_drive = devices["gm_pfet_lvt_w0p84_l0p35"]
    pmos_nor = devices["gm_pfet_w0p84_l0p15"]
    trim = devices["gm_nfet_lvt_w20_l0p15"]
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
    nor_p_bottom = source.bottom - pmos_nor.height
    nor_mid.place(nor_p_bottom - nor_mid.height)
    nor_n_bottom = nor_mid.bottom - nmos.height
    nor_low.place(nor_n_bottom - nor_low.height)
    band = source.top
    island_x, island_y = 0.45, band + 0.4
    body_height = max(devices[k].height for k in ("gm_nfet_w1_l0p15", "gm_nfet_w0p84_l0p5", "gm_nfet_lvt_w1p36_l0p5"))
    control.place(band + body_height)
    drain.place(island_y + island_h + 0.4)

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
            top = y + (pads[1][1] + pads[1][3]) / 2
            sheet.via1(top_net, x, top)
            sheet.via2(top_net, x, top)
            line(sheet, top_net, x, [taps], top=top)

    # nor gates on vddr, clear of the deep n-well
    well_edge = island_x + island_w
    nor = [("PHB", ("VDDR", "NA"), ("PHN", "VSS")), ("PHBN", ("NA", "PHN"), ("VSS", "PHN")),
           ("PH", ("VDDR", "NB"), ("PHBN", "VSS")), ("PHN", ("NB", "PHBN"), ("VSS", "PHBN"))]
    nor_x = [snap(well_edge + DEEP_SPACE + pmos_nor.width / 2 + 0.05) + i * DRIVE for i in range(4)]
    for x, (gate, up_nets, down_nets) in zip(nor_x, nor):
        mount(sheet, pmos_nor, x, nor_p_bottom, list(up_nets), gate, "VDDR", source, nor_mid)
        mount(sheet, nmos, x, nor_n_bottom, list(down_nets), gate, "VSS", nor_low, nor_mid)
    rect(sheet.cell, NWELL, nor_x[0] - pmos_nor.width / 2, nor_p_bottom,
         nor_x[-1] + pmos_nor.width / 2, nor_p_bottom + pmos_nor.height)
    line(sheet, "PHN", nor_x[1] + 0.22, [nor_low, nor_mid, source, control])
    line(sheet, "PHBN", nor_x[3] + 0.22, [nor_low, nor_mid, source, control])
    line(sheet, "PH", nor_x[2], [nor_mid, control])

    # body switches, charge cancel and dummy beside the well
    body = [("gm_nfet_lvt_w1p36_l0p5", ["PWB", "PWB"], "VC"), ("gm_nfet_w1_l0p15", ["PWB", "VSS"], "PHBN"),
            ("gm_nfet_w1_l0p15", ["PWB", "VS"], "PHN"), ("gm_nfet_w0p84_l0p5", ["VS", "VS"], "PH"),
            ("gm_nfet_w1_l0p15", ["VS", "PW"], "PHBN"), ("gm_nfet_w1_l0p15", ["PW", "VSS"], "PHN")]
    well_x, gate_x = well_edge + 0.9, well_edge + 1.5
    x = gate_x + 0.6
    for cell, nets, gate in body:
        device = devices[cell]
        mount(sheet, device, x + device.width / 2, band, nets, gate, "VSS", source, control)
        x += device.width + GAP

    # m1 in its own p-well, inside a deep n-well ringed on vddr
    sheet.place(island, island_x, island_y, [(island.sd[0], "VDDR")])
    ring = island.sd[0]
    source.stub("VDDR", island_x + (ring[0] + ring[2]) / 2, island_y + ring[1] + 0.1)
    mx, my = island_x + RING_MARGIN - mx0, island_y + RING_MARGIN - my0
    stripes = m1.sd
    pads = [b for b in m1.gate if b[2] - b[0] < 2]
    well_side = next(b for b in m1.gate if b[2] - b[0] >= 2)
    sheet.place(m1, mx, my, [(b, "VS" if i % 2 == 0 else "CIN") for i, b in enumerate(stripes)]
                + [(b, "VC") for b in pads] + [(well_side, "PW")])
    for i, (x0, y0, x1, y1) in enumerate(stripes):
        if i % 2:
            drain.stub("CIN", mx + (x0 + x1) / 2, my + y1 - 0.1)
        else:
            source.stub("VS", mx + (x0 + x1) / 2, my + (y0 + y1) / 2, layer=MET2)
    bar = (mx + pads[0][0], my + pads[0][1], gate_x + 0.115, my + pads[0][3])
    sheet.put(MET1, "VC", *bar)
    control.stub("VC", gate_x, (bar[1] + bar[3]) / 2)
    side = (mx + well_side[2] - 0.1, my + well_side[1], well_x + 0.115, my + well_side[3])
    sheet.put(MET1, "PW", *side)
    source.stub("PW", well_x, (side[1] + side[3]) / 2)
    line(sheet, "VC", gate_x, [control], top=drain.top - 0.185)

    # vss down the right edge
    line(sheet, "VSS", RIGHT - 0.4, [drive_low, taps, nor_low, source])

    # ports
    for channel, nets in ((drive_mid, [f"TRIM{k}" for k in BITS]), (gates, ["VTG"]), (nor_mid, ["PHB", "PH"]),
                          (source, ["VDDR"])):
        for net in nets:
            channel.reach(net, RIGHT - 0.2)
            label(sheet.cell, net, MET2, RIGHT - 0.3, channel.y(net))
    for channel in (drive_low, drive_mid, gates, taps, nor_low, nor_mid, source, control, drain):
        channel.draw(sheet)
    label(sheet.cell, "VSS", MET2, 13.0, drive_low.y("VSS"))
    label(sheet.cell, "VC", MET3, gate_x, drain.top - 0.185)
    label(sheet.cell, "CIN", MET2, mx, drain.y("CIN"))
    sheet.check()
    return sheet.cell
