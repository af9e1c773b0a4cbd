"""Suklat drawn core picture."""

# Run with: klayout -zz -r scripts/layout_picture.py -rd out=doc/plots/layout_core.png
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["suklat_preamp", "suklat_latch", "suklat_dac"]
GAP_UM = 10.0

# place the three blocks side by side
layout = pya.Layout()
top = layout.create_cell("suklat_drawn_core")
x = 0.0
for block in BLOCKS:
    path = os.path.join(ROOT, "build", "layout", f"{block}.gds")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run make layout")
    print(f"reading {block} ...")
    layout.read(path)
    cell = layout.cell(block)
    if cell is None:
        raise SystemExit(f"{path} has no cell {block}")
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# draw it with the kit's layer colours
view = pya.LayoutView()
cellview = view.create_layout(False)
view.cellview(cellview).layout().assign(layout)
view.cellview(cellview).set_cell_name("suklat_drawn_core")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                   "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
out = globals().get("out", os.path.join(ROOT, "doc", "plots", "layout_core.png"))
print(f"writing {out} ...")
view.save_image(out, 1200, 500)
