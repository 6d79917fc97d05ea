# =============================================================================
# plot_layout.py -- PNG of a built layout for the documents
# =============================================================================
# Usage: $PYTHON_EXE layout/plot_layout.py build/layout/CELL.gds doc/CELL.png WIDTH

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png WIDTH")
source, target, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
if not os.path.isfile(source):
    sys.exit(f"{source} is missing; run make layout")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                      "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"{layers} is missing")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# the picture takes the cell's own aspect, with a small margin
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = max(60, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    sys.exit(f"{target} was not written")
