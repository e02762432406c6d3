import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/layout/core.gds")
output = globals().get("output", "doc/core_layout.png")
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# only the layers that show the array and the routing
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

# caption below the cell, on a layer of its own
layout = view.active_cellview().layout()
top = layout.top_cell()
box = top.dbbox()
caption = db.DText("drawn layout of the core: build/layout/core.gds from layout/core.py, plotted by make doc/core_layout.png", box.left, box.bottom - 14.0)
caption.size = 8.0
top.shapes(layout.layer(255, 0)).insert(caption)
node = lay.LayerPropertiesNode()
node.source = "255/0"
node.frame_color = node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "true")
view.set_config("text-lazy-rendering", "false")
view.zoom_box(db.DBox(box.left - 5, box.bottom - 20, box.right + 5, box.top + 5))
view.save_image(output, 1200, 620)
