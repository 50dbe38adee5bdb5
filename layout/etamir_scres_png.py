# ============================================================================
# etamir_scres_png.py    Picture of the array layout for the documents
# ============================================================================
#
# Run from the project root, with the GDS and picture paths optional:
#   $PYTHON_EXE layout/etamir_scres_png.py [GDS [PNG]]

import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/etamir_scres.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/etamir_scres_layout.png"
WIDTH = 2400
HEIGHT = 300

# Drawn layers only: wells, implants and the kit's identification layers
# would hide the devices.
SHOWN = {
    (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
    (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44),
}

if not os.path.exists(GDS):
    sys.exit(f"etamir_scres_png.py: {GDS} is missing; build the layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                          "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")

# size of the top cell for the datasheet
box = view.cellview(0).layout().top_cell().dbbox()
print(f"width_um = {box.width():.3f}")
print(f"height_um = {box.height():.3f}")
