import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/input_stage.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/input_stage_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# ONLY THE LAYERS THAT SHOW THE STRUCTURE
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (19, 0), (29, 0), (30, 25)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.save_image(png, 700, 1050)
