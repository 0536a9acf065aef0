# ---------------------------------------------------------------------------
# layout_png.py  picture of the drawn core
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/layout_png.py GDS LYP PNG

import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# image shaped like the cell, 1200 pixels wide
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 1200
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"wrote {png}")
