# ==============================================================================
#  layout_png.py    picture of a GDS file through KLayout
# ==============================================================================

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--size", type=int, default=800)
parser.add_argument("--layers", default="70/20,71/20,89/44,70/44,71/5,71/16")
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(arguments.gds, True)
view.max_hier()

# Kit colours, with only the metal3, metal4, MIM and via3 layers shown
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
shown = set(arguments.layers.split(","))
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = f"{node.source_layer}/{node.source_datatype}" in shown
    layer.next()

view.zoom_fit()
view.save_image(arguments.png, arguments.size, arguments.size)
