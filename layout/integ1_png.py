# integ1 as drawn, to a small PNG for the datasheet
#   klayout -zz -rd gds=build/layout/integ1.gds -rd png=doc/integ1_layout.png -r layout/integ1_png.py
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, implants and markers hide the wiring at this scale
for node in view.each_layer():
    source = node.source
    if not any(name in source for name in ("64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44")):
        node.visible = False

view.save_image(png, 800, 1000)
