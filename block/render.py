import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
properties = sys.argv[3] if len(sys.argv) > 3 else None
if properties:
    view.load_layer_props(properties)
view.zoom_fit()
view.save_image(png, 900, 900)
