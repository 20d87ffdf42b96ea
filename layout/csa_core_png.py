# ----------------------------------------------------------------------------
# csa_core_png.py  picture of the drawn CSA core
# ----------------------------------------------------------------------------
import os
import sys

import pya

gds = globals().get("gds", "build/layout/csa_core.gds")
png = globals().get("png", "doc/csa_core_layout.png")
size = int(globals().get("size", "1200"))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds}: no such layout; build it first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Fill patterns and the kit's marker layers hide the devices at this scale.
hidden = {(63, 0), (51, 0), (40, 0), (189, 0), (129, 0), (111, 0), (52, 0), (28, 0)}
for node in view.each_layer():
    node.dither_pattern = 1 if (node.source_layer, node.source_datatype) not in {(31, 0), (14, 0)} else 5
    node.visible = (node.source_layer, node.source_datatype) not in hidden

extent = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(extent)
view.save_image(png, size, int(size * extent.height() / extent.width()))
print(f"wrote {png}")
