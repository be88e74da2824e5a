import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, properties, True)
view.max_hier()

# Implants and markers hide the devices, so only these layers are shown.
# The plates above are drawn hollow so that the switches below them show.
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (71, 20), (89, 44), (68, 5), (71, 5)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    if layer.source_layer in (70, 71, 89):
        layer.dither_pattern = 1
        layer.width = 2

view.zoom_fit()
view.save_image(png, 700, 1000)
