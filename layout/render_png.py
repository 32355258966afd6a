# =============================================================================
#  render_png.py                 small picture of the drawn timing core
# =============================================================================
# Run with klayout -zz -r layout/render_png.py -rd gds=GDS -rd png=PNG

import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
HIDDEN = {"TopMetal1", "TopVia1", "Vmim", "Metal5", "Via4", "Metal4", "Via3"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(PROPERTIES)
view.max_hier()

# The top metals cover the core, so only the capacitor's plate stays visible
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer_index >= 0 and properties.name.split(".")[0] in HIDDEN:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 480, 900)
