import os

import klayout.db as db
import klayout.lay as lay

cell = globals().get("cell", "core")
gds = globals().get("gds", f"build/layout/{cell}.gds")
output = globals().get("output", f"doc/{cell}_layout.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# every block at the same scale, so that the plots compare by eye
PIXELS_PER_UM = 4.0
MARGIN = 4.0
CAPTION_HEIGHT = 10.0
MIN_WIDTH = 70.0

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# only the layers that show the devices and the routing
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

# caption below the cell, on a layer of its own
layout = view.active_cellview().layout()
top = layout.top_cell()
box = top.dbbox()
caption = db.DText(f"{cell}, {box.width():.0f} x {box.height():.0f} um", box.left, box.bottom - CAPTION_HEIGHT + 2.0)
caption.size = 4.0
top.shapes(layout.layer(255, 0)).insert(caption)
node = lay.LayerPropertiesNode()
node.source = "255/0"
node.frame_color = node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "true")
view.set_config("text-lazy-rendering", "false")
width = max(box.width() + 2 * MARGIN, MIN_WIDTH)
height = box.height() + MARGIN + CAPTION_HEIGHT
shown_box = db.DBox(box.left - MARGIN, box.bottom - CAPTION_HEIGHT, box.left - MARGIN + width, box.top + MARGIN)
view.zoom_box(shown_box)
view.save_image(output, round(width * PIXELS_PER_UM), round(height * PIXELS_PER_UM))
