"""A drawn block's plot for the docs: layout/plot.py BLOCK writes doc/BLOCK_layout.png from
build/gds/BLOCK.gds (the drawn layers only)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = sys.argv[1] if len(sys.argv) > 1 else "notch_core"
GDS = os.path.join(ROOT, "build", "gds", BLOCK + ".gds")
PNG = os.path.join(ROOT, "doc", BLOCK + "_layout.png")
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers only: wells, diffusion, poly, metals, MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in SHOWN
    view.set_layer_properties(it, p)
    it.next()
view.zoom_fit()
view.save_image(PNG, 900, 700)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
