import os

import pya

GDS = os.environ["LAYOUT_GDS"]
PNG = os.environ["LAYOUT_PNG"]
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# routing layers alone, because the cells' own layers hide the wiring
SHOWN = {(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 600)
print(f"wrote {PNG}")
