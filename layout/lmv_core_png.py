# LMV core layout picture
# Run by `make layout-png` (klayout -zz -r layout/lmv_core_png.py) after `make layout`; it
# writes doc/lmv_core_layout.png from build/gds/lmv_core.gds.
import os

import pya

GDS = "build/gds/lmv_core.gds"
PNG = "doc/lmv_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw every level of the flattened core with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

print("writing %s" % PNG)
view.save_image(PNG, 1400, 330)
