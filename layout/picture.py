"""Picture of a drawn cell for the documents: python layout/picture.py GDS PNG"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = 800
view.save_image(png, width, round(width * box.height() / box.width()))
