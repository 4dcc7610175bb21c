# Picture of the drawn doubler: klayout -zz -r doc/plots/push_push_doubler_layout.py (after make layout)

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = os.path.join(root, "build", "layout", "push_push_doubler.gds")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
picture = os.path.join(root, "doc", "plots", "push_push_doubler_layout.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Hide the marker and text layers that would cover the drawing
hidden = {"TEXT", "HeatTrans", "HeatRes", "Substrate", "EXTBlock", "SalBlock", "TRANS", "EmWind", "nSD", "pSD", "Activ.mask"}
for layer in view.each_layer():
    name = layer.name.split(".")[0] if layer.name else ""
    if name in hidden or layer.name in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(picture, 420, 900)
print(f"wrote {picture}")
