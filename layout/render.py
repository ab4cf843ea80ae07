import sys

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(lyp)

# metal5 planes and the text layers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (67, 63, 51, 52) or layer.source_datatype == 25:
        layer.visible = False

view.zoom_fit()
view.save_image(png, int(width), int(height))
