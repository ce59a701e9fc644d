# ==============================================================================
# pga_core_png.py -- KLayout PNG of the drawn core
# ==============================================================================
# Run from the project root after make layout:
#   klayout -zz -r layout/pga_core_png.py

import os

import pya

GDS = "build/layout/pga_core.gds"
PNG = "doc/pga_core.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 560

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# implants and markers hide the devices at this scale
shown = {"nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm"}
for layer in view.each_layer():
    name = layer.name.split(".")[0].split(" ")[0].lower()
    layer.visible = name in shown

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG}, {WIDTH} x {height} px")
