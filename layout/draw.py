"""Layout of the drawn leaves, written as GDS under build/gds/.

    python3 -m layout.draw [CELL ...]     (make gds)

Devices are the kit's own: Magic's sky130 device generators draw each transistor and resistor once, with its
guard ring, and the blocks place and wire them here with gdstk.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = PDK_ROOT / PDK / "libs.tech" / "magic" / f"{PDK}.magicrc"

# layer, datatype
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NWELL, DNWELL = (64, 20), (64, 18)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# least widths, spaces and via pads that pass both the KLayout deck and Magic's full rules
WIDTH = {MET1: 0.14, MET2: 0.14, MET3: 0.3}
SPACE = {MET1: 0.14, MET2: 0.14, MET3: 0.3}
VIA1_PAD = 0.32      # 0.15 cut, 0.085 enclosure on every side in m1 and m2
VIA2_PAD = 0.37      # 0.2 cut, 0.085 enclosure in m2, 0.065 in m3 rounded up


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on one layer, corners in either order."""
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width):
    """A Manhattan path of rectangles through points, each segment `width` wide with square ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points[:-1], points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via1(cell, x, y):
    """m1 to m2 via centred on (x, y)."""
    half = VIA1_PAD / 2
    rect(cell, MET1, x - half, y - half, x + half, y + half)
    rect(cell, MET2, x - half, y - half, x + half, y + half)
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    """m2 to m3 via centred on (x, y)."""
    half = VIA2_PAD / 2
    rect(cell, MET2, x - half, y - half, x + half, y + half)
    rect(cell, MET3, x - half, y - half, x + half, y + half)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def label(cell, text, layer, x, y):
    """Port label and pin on a metal, at a point inside that metal's shape."""
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


def name(cell, text, layer, x, y):
    """Net name on a metal, without a pin, so that benches can probe an inner net of the extraction."""
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Device:
    """A kit device cell drawn by Magic's generator, with its terminals on metal 1.

    sd: source and drain stripes from left to right (a resistor's two end pads, bottom first);
    gate: the gate contact pads; ring: the guard ring's metal-1 side; all as (x0, y0, x1, y1) about the origin."""

    def __init__(self, cell):
        self.cell = cell
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        self.box = cell.bounding_box()
        metal = boxes.get(MET1, [])
        diff = boxes.get(DIFF)
        if diff:
            dx0, dy0, dx1, dy1 = diff[0]
            inside = [b for b in metal if b[0] >= dx0 - 1e-6 and b[2] <= dx1 + 1e-6 and b[1] < dy1 and b[3] > dy0]
            self.sd = sorted((b for b in inside if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
            outside = [b for b in metal if b[1] >= dy1 - 1e-6 or b[3] <= dy0 + 1e-6]
            self.gate = sorted((b for b in outside if b[0] >= dx0 - 0.5 and b[2] <= dx1 + 0.5),
                               key=lambda b: (b[1], b[0]))
            self.ring = [b for b in metal if b not in inside and b not in self.gate]
        else:
            self.sd = sorted(metal, key=lambda b: b[1])
            self.gate, self.ring = [], []

    @property
    def width(self):
        return self.box[1][0] - self.box[0][0]

    @property
    def height(self):
        return self.box[1][1] - self.box[0][1]


def generate(devices, folder):
    """Draw each (name, generator, parameters) once with Magic and return {name: Device}.

    A generator ending in _draw is one of the kit's box tools, such as deep_nwell_draw. Its parameters are the
    box's w and h, and mcon, a list of (x0, y0, x1, y1) strips that get contacts and metal 1."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc draw {name generator params} {",
              "  cellname rename (UNNAMED) $name", "  load $name", "  box 0 0 0 0",
              "  set p [sky130::${generator}_defaults]",
              "  foreach {key value} $params { dict set p $key $value }",
              "  sky130::${generator}_draw $p", "  gds write $name.gds", "  load (UNNAMED)", "}",
              "proc region {name tool w h strips} {",
              "  cellname rename (UNNAMED) $name", "  load $name", "  box 0 0 ${w}um ${h}um", "  sky130::$tool",
              "  foreach {x0 y0 x1 y1} $strips { box ${x0}um ${y0}um ${x1}um ${y1}um; sky130::mcon_draw vert }",
              "  gds write $name.gds", "  load (UNNAMED)", "}"]
    for name, generator, params in devices:
        if generator.endswith("_draw"):
            strips = " ".join(f"{value:g}" for box in params.get("mcon", []) for value in box)
            script.append(f"region {name} {generator} {params['w']} {params['h']} {{{strips}}}")
            continue
        words = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"draw {name} {generator} {{{words}}}")
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "devices.log").write_text(done.stdout + done.stderr)
    found = {}
    for name, _, _ in devices:
        path = folder / f"{name}.gds"
        if done.returncode != 0 or not path.exists():
            raise RuntimeError(f"Magic did not draw {name}; see {folder / 'devices.log'}")
        cell = next(c for c in gdstk.read_gds(str(path)).cells if c.name == name)
        found[name] = Device(cell)
    return found


def write(top, path):
    """Write top and every cell under it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


# each drawn leaf's module has draw(folder) -> gdstk.Cell named after the leaf
BLOCKS = {"rcosc_gm": "layout.gm", "rcosc_comp": "layout.comp", "rcosc_ramp": "layout.ramp"}


def main(argv=None):
    import importlib
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every drawn leaf)")
    args = parser.parse_args(argv)
    for name in args.cells or sorted(BLOCKS):
        if name not in BLOCKS:
            print(f"layout: no drawing for {name}", file=sys.stderr)
            return 2
        top = importlib.import_module(BLOCKS[name]).draw(BUILD / "layout" / name)
        write(top, BUILD / "gds" / f"{name}.gds")
        print(f"wrote build/gds/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
