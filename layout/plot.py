"""PNG of the drawn leaves side by side, with the kit's layer colours, from build/gds/.

    $PYTHON_EXE -m layout.plot [OUT.png]     (make layout-plot; needs the klayout module)
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYERS = PDK_ROOT / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CELLS = ("rcosc_gm", "rcosc_comp", "rcosc_ramp")
GAP = 10.0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else ROOT / "doc" / "layout.png"
    layout = db.Layout()
    top = layout.create_cell("drawn_core")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            print(f"plot: {path} is missing; run make gds", file=sys.stderr)
            return 1
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.cellview(index).cell = top
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1600, 700)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
