# ============================================================================
# render_png.py  --  picture of a GDS in the kit's layer colours
# ============================================================================
import os
import sys

import klayout.lay as lay

# ----------------------------------------------------------------------------
# Arguments and kit files
# ----------------------------------------------------------------------------
gds, png = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ["PDK_ROOT"],
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width, height = 900, 650

# ----------------------------------------------------------------------------
# Render
# ----------------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
