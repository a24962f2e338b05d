# Layout picture of the drawn stage
#
# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG

import os

import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
width, height = 900, 760

print(f"layout-png: reading {gds}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)

# Draw every layer as a plain fill, since stipples make the file large
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    props.dither_pattern = 0
    props.transparent = False
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"layout-png: wrote {png} ({os.path.getsize(png)} bytes)")
