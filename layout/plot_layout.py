# ----------------------------------------------------------------
# plot_layout.py  PNG of a drawn block
# ----------------------------------------------------------------
# Run as: klayout -zz -rd cell=duira_ccii -r layout/plot_layout.py

import os
import pya

GDS = f"build/layout/{cell}.gds"
PNG = f"doc/plots/{cell}_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers drawn, lowest first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")

# only the main drawing layers, filled lightly
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    node.dither_pattern = 5 if node.visible else node.dither_pattern

view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
box = view.cellview(0).cell.dbbox()
view.save_image(PNG, 800, int(800 * box.height() / box.width()))
