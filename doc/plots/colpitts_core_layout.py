# Picture of the drawn core: klayout -zz -r doc/plots/colpitts_core_layout.py [-rd gds=... -rd png=...]

import os

import pya

gds = globals().get("gds") or "build/layout/colpitts_core.gds"
png = globals().get("png") or "doc/plots/colpitts_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()

# the kit cells' own device names would cover the port labels
hidden = {(63, 0), (51, 0), (52, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(globals().get("width") or 900), int(globals().get("height") or 1200))
