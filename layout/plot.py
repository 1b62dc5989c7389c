# Render a GDS cell to PNG with the kit's layer colours (klayout -zz -r layout/plot.py -rd gds=... -rd png=...)
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
size = int(globals().get("size", "900"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# hide the layers that only carry text or markers
for layer in view.each_layer():
    if layer.source_datatype in (5, 16, 44) and layer.source_layer not in (66, 67, 68, 69):
        layer.visible = False

view.save_image(png, size, size * 3 // 4)
