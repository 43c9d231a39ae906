# Writes doc/lna_core.png, a picture of the drawn core from build/layout/lna_core.gds

import os
import sys

import klayout.lay as lay

GDS = "build/layout/lna_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/lna_core.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (44, 0), (111, 0), (128, 0)}   # device marks, not drawn layers

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()

# device marks off
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("default-text-size", "6")
view.set_config("text-font", "1")
view.save_image(PNG, 2000, 590)
