"""doc/layout.png: the four drawn leaves of Funl side by side (hand-written; run by `make layout-png`).

$PYTHON_EXE doc/plots/layout_png.py build/layout doc/layout.png
Reads funl_esd.gds, funl_core.gds, funl_bank.gds and funl_clamp.gds (make layout), places them in a row 20 um apart
in one scratch layout (funl_esd, funl_core, funl_bank, funl_clamp from left to right; about 800 x 134 um), and draws
it with the kit's KLayout layer colours into a small PNG.
Fails if a file (the kit's layer properties too) is missing or a cell is not found.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["funl_esd", "funl_core", "funl_bank", "funl_clamp"]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS_FOLDER OUT.png", file=sys.stderr)
        return 2
    folder, out = argv[1], argv[2]
    top_ly = db.Layout()
    top_ly.dbu = 0.001
    top = top_ly.create_cell("funl_rf_core")
    x = 0.0
    for name in LEAVES:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            print(f"layout_png: no {path} (make layout)", file=sys.stderr)
            return 1
        ly = db.Layout()
        ly.read(path)
        cell = ly.cell(name)
        if cell is None:
            print(f"layout_png: no cell {name} in {path}", file=sys.stderr)
            return 1
        target = top_ly.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    idx = view.create_layout(True)
    view.cellview(idx).layout().assign(top_ly)
    view.cellview(idx).cell = view.cellview(idx).layout().cell("funl_rf_core")
    if not os.path.isfile(LYP):
        print(f"layout_png: no layer properties {LYP} (the kit's KLayout colours)", file=sys.stderr)
        return 1
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1800, 340)
    print(f"layout_png: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
