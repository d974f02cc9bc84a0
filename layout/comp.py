"""rcosc_comp drawn as its feedback resistor under an NMOS row and a PMOS row, wired on metal-2 tracks."""
import gdstk

from layout.draw import MET1, MET2, MET3, NWELL, generate, label, rect, via1, via2

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_high_po_0p35"

# name, generator, w, l, left stripe, gate, right stripe
NMOS = [
    ("XN1", NFET, 0.42, 0.5, "VSS", "CIN", "X"),
    ("XNBB", NLVT, 1, 0.5, "B", "CIN", "T"),
    ("XNTB", NFET, 1, 1, "T", "NB", "VSS"),
    ("XNTA", NFET, 1, 1, "VSS", "NB", "T"),
    ("XNA", NLVT, 1, 0.5, "T", "X", "A"),
    ("XNB", NFET, 1, 1, "NB", "NB", "VSS"),
    ("XN4", NFET, 0.42, 1, "D1", "D1", "VSS"),
    ("XN5", NFET, 0.42, 1, "VSS", "D1", "Z"),
    ("XI1N", NFET, 0.42, 0.15, "ZN", "Z", "VSS"),
    ("XI2N", NFET, 0.84, 0.15, "VSS", "ZN", "PHR"),
]
PMOS = [
    ("XPB", PLVT, 1.5, 1, "VDDR", "ICMP", "ICMP"),
    ("XPBN", PLVT, 1.5, 1, "NB", "ICMP", "VDDR"),
    ("XPLA", PLVT, 1.5, 1, "VDDR", "ICMP", "X"),
    ("XPLB", PLVT, 1.5, 1, "X", "ICMP", "VDDR"),
    ("XPCB", PLVT, 0.5, 0.5, "VDDR", "A", "B"),
    ("XPDB", PLVT, 1, 0.5, "B", "B", "VDDR"),
    ("XPDA", PLVT, 1, 0.5, "VDDR", "A", "A"),
    ("XPCA", PLVT, 0.5, 0.5, "A", "B", "VDDR"),
    ("XP3", PLVT, 0.75, 0.35, "VDDR", "B", "Z"),
    ("XP4", PLVT, 0.75, 0.35, "D1", "A", "VDDR"),
    ("XI1P", PFET, 0.84, 0.15, "ZN", "Z", "VDDR"),
    ("XI2P", PFET, 1.68, 0.15, "VDDR", "ZN", "PHR"),
]

# feedback resistor: twenty strips in series (xrfa and xrfb), then xrfc
STRIPS = 20
STRIP_LENGTH = 30

# keeps the implants of neighbouring rings 0.38 um apart
GAP = 0.4
PITCH = 0.55
MARGIN = 0.35
TRACK = 0.2
M3_PITCH = 0.8
CHANNELS = [("nsd", "low"), ("nsd", "high"), ("gate", "low"), ("gate", "high"), ("psd", "low")]


def cell_name(generator, w, l):
    kind = generator.split("__")[1].replace("_01v8", "")
    return f"comp_{kind}_w{w:g}_l{l:g}".replace(".", "p")


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


def snap(value):
    return round(value / 0.005) * 0.005


def centre(box):
    return snap((box[0] + box[2]) / 2)


def middle(box):
    return snap((box[1] + box[3]) / 2)


def pads(device):
    """A resistor's end pads, bottom row then top row, each from left to right."""
    return sorted((b for b in device.sd if b[3] - b[1] < 5), key=lambda b: (b[1] > 0, b[0]))


def rings(device):
    """A resistor's guard-ring sides on metal 1, left then right."""
    return sorted(b for b in device.sd if b[3] - b[1] > 5)


def channel_top(bottom, tracks):
    return bottom + 2 * MARGIN + (max(tracks, 1) - 1) * PITCH


def draw(folder):
    top = gdstk.Cell("rcosc_comp")

    # device cells
    jobs = {}
    for rows, gates in ((NMOS, dict(topc=1, botc=0)), (PMOS, dict(topc=0, botc=1))):
        for _, generator, w, l, *_ in rows:
            jobs[cell_name(generator, w, l)] = (generator, dict(w=w, l=l, nf=1, viagl=100, viagr=100, **gates))
    jobs["comp_res_l30_x20"] = (RES, dict(w=0.35, l=STRIP_LENGTH, nx=STRIPS, viagl=100, viagr=100))
    jobs["comp_res_l2p7"] = (RES, dict(w=0.35, l=2.7, viagl=100, viagr=100))
    cells = generate([(name, *job) for name, job in jobs.items()], folder)

    # resistor placement
    block, small = cells["comp_res_l30_x20"], cells["comp_res_l2p7"]
    (bx0, by0), (bx1, by1) = block.box
    (sx0, sy0), (sx1, sy1) = small.box
    block_pads, small_pads = pads(block), pads(small)
    bottom, upper = block_pads[:STRIPS], block_pads[STRIPS:]
    block_x, block_y = sx1 - sx0 + GAP - bx0, -by0
    small_x = -sx0
    small_y = block_y + middle(upper[0]) - middle(small_pads[0])
    top.add(gdstk.Reference(block.cell, (block_x, block_y)), gdstk.Reference(small.cell, (small_x, small_y)))
    upper = [shifted(b, block_x, block_y) for b in upper]
    bottom = [shifted(b, block_x, block_y) for b in bottom]
    small_pads = [shifted(b, small_x, small_y) for b in small_pads]

    # strips in series, xm between strips 9 and 10
    for index in range(STRIPS - 1):
        a, b = (bottom if index % 2 == 0 else upper)[index:index + 2]
        rect(top, MET1, a[0], a[1], b[2], b[3])

    # fb from strip 0 to xrfc
    fb_y = middle(upper[0])
    via1(top, centre(upper[0]), fb_y)
    via1(top, centre(small_pads[0]), fb_y)
    rect(top, MET2, centre(small_pads[0]), fb_y - 0.16, centre(upper[0]), fb_y + 0.16)

    # resistor rings joined, block ring up to vss
    tie_y = small_y + sy0 + 0.6
    rect(top, MET1, rings(small)[1][2] + small_x, tie_y, rings(block)[0][0] + block_x, tie_y + 0.3)
    ring_right = shifted(rings(block)[1], block_x, block_y)

    # row placement
    row_x = small_x + sx1 + GAP
    placed = {}
    right = 0
    for rows in (NMOS, PMOS):
        x = row_x
        for name, generator, w, l, *_ in rows:
            device = cells[cell_name(generator, w, l)]
            x -= device.box[0][0]
            placed[name] = (device, x)
            x += device.box[1][0] + GAP
        right = max(right, x - GAP)
    left = 0

    # stubs as net, channel, part, x, terminal, row; a row's terminals move with its height
    stubs = []
    for rows, row, sd_part, gate_part, body, body_part in (
            (NMOS, "n", ("nsd", "high"), ("gate", "low"), "VSS", ("nsd", "high")),
            (PMOS, "p", ("psd", "low"), ("gate", "high"), "VDDR", ("rail", "")),
    ):
        for name, generator, w, l, left_net, gate_net, right_net in rows:
            device, x = placed[name]
            gate = device.gate[0]
            stubs.append((gate_net, *gate_part, x + centre(gate), gate, row))
            for stripe, net in zip(device.sd, (left_net, right_net)):
                if net != body and net != gate_net:
                    stubs.append((net, *sd_part, x + centre(stripe), stripe, row))
            ring = sorted(device.ring)[1 if right_net == body and left_net != body else 0]
            stubs.append((body, *body_part, x + centre(ring), ring, row))
    stubs.append(("X", "nsd", "low", centre(upper[-1]), upper[-1], None))
    stubs.append(("VSS", "nsd", "low", centre(ring_right), ring_right, None))
    stubs.append(("CIN", "gate", "low", centre(small_pads[1]), small_pads[1], None))

    # segments per net and part, with port ends at the edge
    segments = {}
    for net, channel, part, x, *_ in stubs:
        if channel == "rail":
            continue
        low, high = segments.get((net, channel, part), (x, x))
        segments[(net, channel, part)] = (min(low, x), max(high, x))
    for key, edge in ((("CIN", "gate", "low"), left), (("ICMP", "gate", "high"), left),
                      (("VSS", "nsd", "high"), right), (("PHR", "nsd", "high"), right)):
        low, high = segments[key]
        segments[key] = (min(low, edge + 0.2), max(high, edge - 0.2))

    # metal-3 joins, kept off cin
    order = {part: index for index, part in enumerate(CHANNELS)}
    keepout = segments[("CIN", "gate", "low")]
    joins = {}
    for net in sorted({key[0] for key in segments}):
        parts = [key for key in segments if key[0] == net]
        if len(parts) < 2:
            continue
        span = (min(order[key[1:]] for key in parts), max(order[key[1:]] for key in parts))
        lows = max(segments[key][0] for key in parts)
        highs = min(segments[key][1] for key in parts)
        want = snap((lows + highs) / 2)
        for step in range(40):
            x = snap(want + M3_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            clash = any(abs(x - other) < M3_PITCH and span[0] <= other_span[1] and other_span[0] <= span[1]
                        for other, other_span in joins.values())
            covered = span[0] <= order[("gate", "low")] <= span[1] and keepout[0] - 0.6 < x < keepout[1] + 0.6
            if not clash and not covered and left + 0.3 < x < right - 0.3:
                break
        joins[net] = (x, span)
        for key in parts:
            low, high = segments[key]
            segments[key] = (min(low, x), max(high, x))

    # tracks by interval packing
    tracks = {}
    counts = {}
    for part in CHANNELS:
        ends = []
        for key in sorted((k for k in segments if k[1:] == part), key=lambda k: segments[k][0]):
            low, high = segments[key]
            index = next((i for i, end in enumerate(ends) if end + 0.6 < low), len(ends))
            if index == len(ends):
                ends.append(high)
            ends[index] = high
            tracks[key] = index
        counts[part] = len(ends)

    # heights
    n_half = max(placed[name][0].box[1][1] for name, *_ in NMOS)
    p_half = max(placed[name][0].box[1][1] for name, *_ in PMOS)
    nsd_bottom = block_y + by1
    nsd_top = channel_top(nsd_bottom, counts[("nsd", "low")] + counts[("nsd", "high")])
    n_y = nsd_top + n_half
    gate_bottom = n_y + n_half
    gate_top = channel_top(gate_bottom, counts[("gate", "low")] + counts[("gate", "high")])
    p_y = gate_top + p_half
    psd_bottom = p_y + p_half
    psd_top = channel_top(psd_bottom, counts[("psd", "low")])
    rail = psd_top + 0.3
    edges = {"nsd": (nsd_bottom, nsd_top), "gate": (gate_bottom, gate_top), "psd": (psd_bottom, psd_top)}

    def track_y(key):
        bottom_y, top_y = edges[key[1]]
        if key[2] == "low":
            return bottom_y + MARGIN + tracks[key] * PITCH
        return top_y - MARGIN - tracks[key] * PITCH

    # rows
    for rows, y in ((NMOS, n_y), (PMOS, p_y)):
        for name, *_ in rows:
            device, x = placed[name]
            top.add(gdstk.Reference(device.cell, (x, y)))
    last, last_x = placed[PMOS[-1][0]]
    rect(top, NWELL, row_x, p_y - p_half, last_x + last.box[1][0], p_y + p_half)

    # body and diode ties inside each device
    for rows, y, body in ((NMOS, n_y, "VSS"), (PMOS, p_y, "VDDR")):
        for name, generator, w, l, left_net, gate_net, right_net in rows:
            device, x = placed[name]
            for index, (stripe, net) in enumerate(zip(device.sd, (left_net, right_net))):
                stripe = shifted(stripe, x, y)
                if net == body:
                    ring = shifted(sorted(device.ring)[index], x, y)
                    if index == 0:
                        rect(top, MET1, ring[2], stripe[1], stripe[0], stripe[3])
                    else:
                        rect(top, MET1, stripe[2], stripe[1], ring[0], stripe[3])
                elif net == gate_net:
                    gate = shifted(device.gate[0], x, y)
                    rect(top, MET1, stripe[0], min(stripe[1], gate[1]), stripe[2], max(stripe[3], gate[3]))
                    rect(top, MET1, min(stripe[0], gate[0]), gate[1], max(stripe[2], gate[2]), gate[3])

    # stubs down or up to their tracks
    row_y = {"n": n_y, "p": p_y, None: 0}
    for net, channel, part, x, box, row in stubs:
        box = shifted(box, 0, row_y[row])
        y = rail if channel == "rail" else track_y((net, channel, part))
        edge = box[3] if y > box[3] else box[1]
        rect(top, MET1, x - 0.115, min(edge, y), x + 0.115, max(edge, y))
        if channel != "rail":
            via1(top, x, y)

    # tracks on metal 2, joins on metal 3
    for key, (low, high) in segments.items():
        y = track_y(key)
        rect(top, MET2, low - 0.16, y - TRACK / 2, high + 0.16, y + TRACK / 2)
    for net, (x, span) in joins.items():
        ys = [track_y(key) for key in segments if key[0] == net]
        for y in ys:
            via2(top, x, y)
        rect(top, MET3, x - 0.185, min(ys) - 0.185, x + 0.185, max(ys) + 0.185)

    # vddr rail
    rect(top, MET1, left, rail - 0.3, right, rail + 0.3)

    # ports
    label(top, "VDDR", MET1, right - 0.3, rail)
    label(top, "VSS", MET2, right - 0.1, track_y(("VSS", "nsd", "high")))
    label(top, "PHR", MET2, right - 0.1, track_y(("PHR", "nsd", "high")))
    label(top, "CIN", MET2, left + 0.1, track_y(("CIN", "gate", "low")))
    label(top, "ICMP", MET2, left + 0.1, track_y(("ICMP", "gate", "high")))
    return top
