# Writes doc/lna_core.png, a picture of the drawn core, from build/layout/lna_core.gds

import os
import sys

import klayout.lay as lay

GDS = "build/layout/lna_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/lna_core.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(PNG, 1600, 360)
