"""Picture of the drawn pi_quad for the docs.

klayout -zz -rd gds=build/layout/pi_quad.gds -rd png=doc/pi_quad_layout.png -r tools/plot_layout.py
"""

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# wells, diffusion, poly and the three metals that the core uses, as (layer, datatype)
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (64, 5), (67, 5), (68, 5), (69, 5), (70, 5)}

gds = globals().get("gds") or "build/layout/pi_quad.gds"
png = globals().get("png") or "doc/pi_quad_layout.png"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()

layout = view.cellview(0).layout()
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_layer_properties(item, props)
    item.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1600, 420)
print(f"wrote {png}")
