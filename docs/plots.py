"""naksar's plots for the docs, each made from the project's own build output.

    $PYTHON_EXE docs/plots.py layout    docs/layout.png: the drawn comparator core, from the GDS that
                                        `make layout` writes (build/gds/naksar_preamp.gds and
                                        build/gds/naksar_latch.gds), both cells side by side at one
                                        scale, every layer of the kit's KLayout layer table

$PYTHON_EXE is the Python with the klayout module (klayout.db, klayout.lay).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
DRAWN = ["naksar_preamp", "naksar_latch"]


def layout_png(out=os.path.join(ROOT, "docs", "layout.png"), width=900):
    """Both drawn cells in one view, the latch to the right of the preamp, 5 um apart."""
    core = db.Layout()
    top = core.create_cell("naksar_comparator_core")
    x = 0
    for name in DRAWN:
        gds = os.path.join(ROOT, "build", "gds", name + ".gds")
        if not os.path.exists(gds):
            sys.exit(f"plots: {gds} is missing (make layout)")
        part = db.Layout()
        part.read(gds)
        src = part.cell(name)
        if src is None:
            sys.exit(f"plots: {gds} holds no cell {name}")
        if core.dbu != part.dbu:
            sys.exit(f"plots: {gds} has a database unit of {part.dbu}, not {core.dbu}")
        cell = core.create_cell(name)
        cell.copy_tree(src)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(5 / core.dbu)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(core, False)
    view.active_cellview().cell = top
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = top.bbox()
    height = int(width * box.height() / box.width() * 1.15) + 40   # the core's aspect, a margin
    view.save_image(out, width, height)
    print(f"plots: wrote {out}")


if __name__ == "__main__":
    what = sys.argv[1:] or ["layout"]
    for w in what:
        if w == "layout":
            layout_png()
        else:
            sys.exit(f"plots: no plot named {w}")
