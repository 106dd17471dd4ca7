import os
import sys

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for name in ("gds", "cell", "out"):
    if name not in globals():
        sys.exit("usage: klayout -b -r doc/layout_png.py -rd gds=FILE -rd cell=NAME -rd out=FILE.png")
if not os.path.exists(gds):
    sys.exit(f"layout_png.py: no GDS file at {gds}")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    sys.exit(f"layout_png.py: {gds} has no cell {cell}")
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out, 1600, 1600)
print(f"wrote {out}")
