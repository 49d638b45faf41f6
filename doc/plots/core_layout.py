# ============================================================================
# core_layout.py  PNG of the drawn core from its GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

gds, output = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# Full hierarchy at 1000 pixels across keeps the file small
view.save_image(output, 1000, 330)
