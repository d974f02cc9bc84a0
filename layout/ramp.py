"""Layout of rcosc_ramp."""
import math

import gdstk

from layout.draw import LI, MCON, MET1, MET2, MET3, ROOT, TAP, VIA1_PAD, generate, label, rect, via1, via2

NETLIST = ROOT / "netlist" / "rcosc_ramp.spice"
PORTS = ["VDD", "VSS", "IRP", "IRQ", "VC", "CIN", "PH", "PHB"]
PITCH = 0.56
TRACK = 0.32
STUB = 0.23
MARGIN = 0.8
COLUMN = 1.0
GAP = 1.5
LETTER = {"D": "VDD", "R": "XR", "R'": "XR", "C": "XC", "F": "XF", "P": "XP", "Q": "XQ"}
UPPER = [("XPB", 1), ("XPKQ", 2), ("XPKP", 2), ("XPKF", 2), ("XPKC", 2), ("XPKR", 2)]

# the switches sit at the right edge under xpkc, with xnkv among them to keep vc short
STEERING = ["XNMR", "XNKR", "XNKM", "XSD1", "XSDD", "XSD0", "XSC1", "XNKV", "XSC0", "XSCD"]

# nets joined by metal 3 where their tracks meet, not in the column left of the rows
LOCAL = ["PC", "YD", "DUMP"]

# a snake of four 20.77 um bars extracts as 79.31 um, against 79.32 um in the schematic
SNAKE = {"l": 20.77, "nx": 4, "snake": 1}


def parse(path):
    """Devices by name, and the pmos row's letters from its comment."""
    devices, letters = {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if line.startswith("* D ") and letters is None:
            letters = words[1:]
        if line.startswith("X"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1].replace("sky130_fd_pr__", ""),
                                 "w": float(values["w"]), "l": float(values["l"])}
    return devices, letters


def size(value):
    return f"{value:g}".replace(".", "p")


def snap(value):
    return round(value / 0.005) * 0.005


def transform(box, rotation, x=0.0, y=0.0):
    x0, y0, x1, y1 = box
    if rotation == 90:
        x0, y0, x1, y1 = -y1, x0, -y0, x1
    elif rotation == -90:
        x0, y0, x1, y1 = y0, -x1, y1, -x0
    elif rotation == 180:
        x0, y0, x1, y1 = -x1, -y1, -x0, -y0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Part:
    """A device cell in a row, with terminals (box, net, side); side is up, down, rail or a ring box to reach."""

    def __init__(self, device, rotation, align="top"):
        self.device, self.rotation, self.align = device, rotation, align
        (x0, y0), (x1, y1) = device.box
        self.box = transform((x0, y0, x1, y1), rotation)
        self.width, self.height = self.box[2] - self.box[0], self.box[3] - self.box[1]
        self.terminals, self.bars, self.pads, self.rail = [], [], [], None
        taps = [polygon.bounding_box() for polygon in device.cell.polygons if (polygon.layer, polygon.datatype) == TAP]
        self.inset = y1 - max((low[1] + high[1]) / 2 for low, high in taps)

    def at(self, box):
        return transform(box, self.rotation, self.x - self.box[0], self.y - self.box[1])

    def gate(self, net, side):
        bar = union(self.device.gate)
        self.bars.append(bar)
        self.terminals.append((bar, net, side))


class Row:
    def __init__(self, rail=None, up=None, down=None):
        self.parts, self.rail, self.rank = [], rail, {"up": up or {}, "down": down or {}}

    def add(self, part, gap):
        """Place part after the last one; a negative gap lays their guard rings on one another."""
        part.x = self.parts[-1].x + self.parts[-1].width + gap if self.parts else 0.0
        self.parts.append(part)

    @property
    def width(self):
        return self.parts[-1].x + self.parts[-1].width

    def settle(self, right, top):
        self.left = right - self.width
        self.bottom = top - max(part.height for part in self.parts)
        for part in self.parts:
            part.x += self.left
            part.y = top - part.height if part.align == "top" else self.bottom

    def nets(self, side):
        return {net for part in self.parts for _, net, where in part.terminals if where == side}

    def terminals(self):
        for part in self.parts:
            for box, net, side in part.terminals:
                yield part, part.at(box), net, side


def plan(devices, letters):
    """Generator calls, and for each row its cells with the netlist entries they draw."""
    specs, array, mirror, upper, steering = {}, [], [], [], []
    units = [name[:-1] for name in devices if name.startswith(("XPA", "XPD")) and name.endswith("A")]
    assert len(units) == len(letters)
    for unit, letter in zip(units, letters):
        first, second = devices[unit + "A"], devices[unit + "B"]
        assert second["nodes"][0] == LETTER[letter] and first["nodes"][0] == second["nodes"][2]
        dummy = letter == "D"
        key = f"ramp_pfet_lvt_w{size(first['w'])}_l{size(first['l'])}_s2" + ("_d" if dummy else "")
        specs[key] = ("sky130_fd_pr__pfet_01v8_lvt", {"w": first["w"], "l": first["l"], "nf": 2, "botc": 0,
                                                      "viagl": 100, "viagr": 100 if dummy else 0})
        array.append((key, first, second, dummy))
    for unit in [name[:-1] for name in devices if name.startswith(("XNA", "XND")) and name.endswith("A")]:
        stack = [devices[unit + suffix] for suffix in "ABC"]
        dummy = unit.startswith("XND")
        key = f"ramp_nfet_w{size(stack[0]['w'])}_l{size(stack[0]['l'])}_s3" + ("_d" if dummy else "")
        specs[key] = ("sky130_fd_pr__nfet_01v8", {"w": stack[0]["w"], "l": stack[0]["l"], "nf": 3, "botc": 0,
                                                  "viagl": 100, "viagr": 100 if dummy else 0})
        mirror.append((key, stack, dummy))
    for names, row in [(UPPER, upper), ([(name, 1) for name in STEERING], steering)]:
        for name, fingers in names:
            fet = devices[name]
            width = round(fet["w"] / fingers, 3)
            key = f"ramp_{fet['model'].replace('_01v8', '')}_w{size(width)}_l{size(fet['l'])}_f{fingers}"
            specs[key] = ("sky130_fd_pr__" + fet["model"], {"w": width, "l": fet["l"], "nf": fingers, "botc": 0,
                                                             "viagl": 100})
            row.append((key, fet))
    specs["ramp_res_high_w0p35_snake4"] = ("sky130_fd_pr__res_high_po_0p35",
                                          {"w": devices["XRG1"]["w"], "viagl": 100, **SNAKE})
    return specs, array, mirror, upper, steering


def turned(device, fet, tie="up"):
    """A single device upside down: source and drain up, gate down, ring metal on the right."""
    part = Part(device, 180)
    drain, gate, source, body = fet["nodes"]
    for index, box in enumerate(device.sd):
        part.terminals.append((box, drain if index % 2 else source, "up"))
    part.gate(gate, "down")
    part.terminals.append((device.ring[0], body, tie))
    return part


def stacked(device, rotation, supply, drain, gate, dummy):
    """A stacked unit on its side: source stripe onto the rail, drain and gate away from it."""
    part = Part(device, rotation, "top" if rotation == -90 else "bottom")
    stripes, ring = device.sd, sorted(device.ring)
    part.rail = ring[0]
    part.terminals.append((stripes[0], supply, "rail"))
    if dummy:
        part.bars.append(union(device.gate))
        part.terminals += [(stripes[-1], supply, ring[1]), (union(device.gate), supply, ring[1])]
    else:
        side = "down" if rotation == -90 else "up"
        part.terminals.append((stripes[-1], drain, side))
        part.gate(gate, side)
    return part


def rows_of(cells, devices, array, mirror, upper, steering):
    # cin and vc take the tracks next to their rows. supply tracks run between ph and phb, between
    # them and nr, and between the steering nodes and the cascode gates above.
    top, bottom = Row("VDD"), Row("VSS")
    middle = Row(up={"CIN": 0, "VDD": 1})
    switches = Row(up={"VC": 0, "VSS": 9}, down={"PH": 0, "VSS": 1, "PHB": 2, "VDD": 3})

    # pmos array
    for key, first, second, dummy in array:
        part = stacked(cells[key], -90, "VDD", second["nodes"][0], first["nodes"][1], dummy)
        top.add(part, -2 * part.inset)

    # pmos cascodes and dump bias
    for key, fet in upper:
        middle.add(turned(cells[key], fet), GAP)

    # nmos cascodes, dump diode and switches, whose bodies tie into the shields of their gate band
    for key, fet in steering:
        switches.add(turned(cells[key], fet, "down" if fet["nodes"][1] in ("PH", "PHB") else "up"), GAP)

    # nmos mirror
    for key, stack, dummy in mirror:
        part = stacked(cells[key], 90, "VSS", stack[2]["nodes"][0], stack[0]["nodes"][1], dummy)
        bottom.add(part, -2 * part.inset)

    # gate resistor
    # its cell holds no metal but the ring side, so its li ends get metal 1 here
    part = Part(cells["ramp_res_high_w0p35_snake4"], 0, "bottom")
    ends = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in
            (polygon.bounding_box() for polygon in part.device.cell.polygons if (polygon.layer, polygon.datatype) == LI)
            if x1 - x0 < 0.4 and y1 - y0 < 4]
    part.pads = sorted((x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05) for (x0, y0), (x1, y1) in ends)
    nodes = devices["XRG1"]["nodes"]
    part.terminals += [(part.pads[0], nodes[0], "down"), (part.pads[1], nodes[1], "down"),
                       (part.device.sd[0], nodes[2], "down")]
    bottom.add(part, GAP)
    return [top, middle, switches, bottom]


def band(nets, start, direction, rank):
    """Track heights, the first net at start and the rest away from the row by direction."""
    order = sorted(nets, key=lambda net: (rank.get(net, 5), net))
    return {net: start + direction * index * PITCH for index, net in enumerate(order)}


def contact_li(cell, box):
    """Metal 1 on a li end through a column of mcons."""
    x = snap((box[0] + box[2]) / 2)
    count = int((box[3] - box[1] - 0.17) // 0.36) + 1
    y0 = snap((box[1] + box[3]) / 2 - (count - 1) * 0.18)
    for index in range(count):
        rect(cell, MCON, x - 0.085, y0 + index * 0.36 - 0.085, x + 0.085, y0 + index * 0.36 + 0.085)
    rect(cell, MET1, x - 0.125, y0 - 0.145, x + 0.125, y0 + (count - 1) * 0.36 + 0.145)


def draw(folder):
    devices, letters = parse(NETLIST)
    specs, array, mirror, upper, steering = plan(devices, letters)
    cells = generate([(key, generator, params) for key, (generator, params) in specs.items()], folder)
    rows = rows_of(cells, devices, array, mirror, upper, steering)
    top = gdstk.Cell("rcosc_ramp")
    right = max(row.width for row in rows)

    # rows and bands, top to bottom
    y, bands = 0.0, []
    for row in rows:
        up = row.nets("up")
        above = band(up, y - (len(up) - 1) * PITCH, 1, row.rank["up"]) if up else {}
        row.settle(right, y - (len(up) - 1) * PITCH - MARGIN if up else y)
        below = band(row.nets("down"), row.bottom - MARGIN, -1, row.rank["down"])
        bands.append({"up": above, "down": below})
        y = (min(below.values()) if below else row.bottom) - 2 * PITCH

    # devices, gate bars and resistor ends
    for row in rows:
        for part in row.parts:
            origin = (part.x - part.box[0], part.y - part.box[1])
            top.add(gdstk.Reference(part.device.cell, origin, rotation=math.radians(part.rotation)))
            for bar in part.bars:
                rect(top, MET1, *part.at(bar))
            for pad in part.pads:
                contact_li(top, part.at(pad))

    # stubs to the tracks, the rail or the ring
    spans, vias = {}, {}
    for index, row in enumerate(rows):
        for part, box, net, side in row.terminals():
            x = snap((box[0] + box[2]) / 2)
            if side in ("up", "down"):
                target = bands[index][side][net]
                via1(top, x, target)
                vias.setdefault((index, side, net), []).append(x)
                span = spans.setdefault((index, side, net), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
            else:
                ring = part.at(part.rail if side == "rail" else side)
                target = (ring[1] + ring[3]) / 2
            rect(top, MET1, x - STUB / 2, (box[1] + box[3]) / 2, x + STUB / 2, target)

    # bridge close vias on one track
    for (index, side, net), places in vias.items():
        places.sort()
        height = bands[index][side][net]
        for a, b in zip(places, places[1:]):
            if 0 < b - a < VIA1_PAD + 0.14:
                rect(top, MET1, a - VIA1_PAD / 2, height - VIA1_PAD / 2, b + VIA1_PAD / 2, height + VIA1_PAD / 2)

    # tracks and rails by net
    levels = {}
    for (index, side, net), span in spans.items():
        levels.setdefault(net, []).append((MET2, bands[index][side][net], span))
    for row in rows:
        if row.rail:
            rails = [part.at(part.rail) for part in row.parts if part.rail]
            box = [min(r[0] for r in rails), rails[0][1], max(r[2] for r in rails), rails[0][3]]
            levels.setdefault(row.rail, []).append((MET1, snap((box[1] + box[3]) / 2), box))

    # metal-3 joins left of the lower rows
    joined = [net for net in levels if len(levels[net]) > 1 and net not in LOCAL]
    column = snap(min(row.left for row in rows[1:]) - 2.0)
    places = [(net, column - index * COLUMN) for index, net in enumerate(joined)]

    # local joins at the left end of the tracks' overlap
    for net in LOCAL:
        low = max(span[0] for _, _, span in levels[net])
        high = min(span[1] for _, _, span in levels[net])
        x = snap(low if low <= high else (low + high) / 2)
        while any(abs(x - other) < COLUMN for _, other in places):
            x += COLUMN
        places.append((net, x))

    for net, x in places:
        heights = []
        for layer, height, span in levels[net]:
            high = 2 if layer == MET1 else 1
            span[0], span[high] = min(span[0], x - 0.2), max(span[high], x + 0.2)
            if layer == MET1:
                via1(top, x, height)
            via2(top, x, height)
            heights.append(height)
        rect(top, MET3, x - 0.2, min(heights) - 0.185, x + 0.2, max(heights) + 0.185)

    # ports at the right edge, and every supply track out to it as a shield
    edge = right + COLUMN
    for net in PORTS:
        tracks = [level for level in levels[net] if level[0] == MET2]
        for _, _, span in tracks if net in ("VDD", "VSS") else tracks[:1]:
            span[1] = edge
        label(top, net, MET2, edge - 0.1, tracks[0][1])

    for found in levels.values():
        for layer, height, span in found:
            if layer == MET1:
                rect(top, MET1, *span)
            else:
                rect(top, MET2, span[0] - TRACK / 2, height - TRACK / 2, span[1] + TRACK / 2, height + TRACK / 2)
    return top
