import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ota_layout.png"
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(props)
view.max_hier()

# drawn layers only, since implants and markers cover the devices
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
width = 1000
height = round(width * box.height() / box.width())
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
