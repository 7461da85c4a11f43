import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.environ.get("LAYOUT_GDS", os.path.join(ROOT, "build", "layout", "unit.gds"))
PNG = os.environ.get("LAYOUT_PNG", os.path.join(ROOT, "doc", "layout_unit.png"))
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

WIDTH = int(os.environ.get("LAYOUT_WIDTH", "900"))

# drawing layers worth seeing; fill, marker and text layers stay hidden
DRAWING = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
           (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (128, 0), (133, 0), (134, 0)}
# metals alone for a routed block, because the cells' own layers hide the wiring
ROUTING = {(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
SHOWN = {"drawing": DRAWING, "routing": ROUTING}[os.environ.get("LAYOUT_LAYERS", "drawing")]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
frame = view.active_cellview().cell.dbbox()
view.save_image(PNG, WIDTH, round(WIDTH * frame.height() / frame.width()) + 20)
print(f"wrote {PNG}")
