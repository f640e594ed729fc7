# ---------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn interpolator core
# ---------------------------------------------------------------------------
"""Run with the kit's KLayout path, from the project root:
    klayout -zz -r layout/plot_layout.py -rd gds=build/gds/ingrot_interp.gds -rd png=doc/interp_layout.png
"""

import os

import klayout.lay as lay

GDS = globals().get("gds", "build/gds/ingrot_interp.gds")
PNG = globals().get("png", "doc/interp_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH, HEIGHT = 1000, 1200

# Layers shown: devices and the metals that carry the wiring
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (128, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
