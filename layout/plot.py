# klayout -zz -r layout/plot.py -rd gds=build/gds/flash.gds -rd png=doc/flash_layout.png
import os

import pya

SHOWN = {"64/20", "65/20", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}

view = pya.LayoutView()
view.load_layout(gds, os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyt"), True)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# only the layers that show the floor plan
properties = view.begin_layers()
while not properties.at_end():
    layer = properties.current()
    layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.set_layer_properties(properties, layer)
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1600, 300, 0, 2, 0, pya.DBox(), False)  # noqa: F821
