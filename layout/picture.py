# Generates the layout picture doc/CELL_layout.png from the built GDS
import os

import pya

# cell and height come from klayout -rd, for the drawn blocks other than lna_core
name = globals().get("cell", "lna_core")
height = int(globals().get("height", 720))
gds = f"build/layout/{name}.gds"
png = f"doc/{name}_layout.png"
layer_properties = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

print(f"picture: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Hide the via arrays and markers, which only add noise at this scale
hidden = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0), (129, 0),
          (63, 0), (51, 0), (52, 0), (14, 0), (7, 0), (28, 0), (111, 0), (44, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, height)
print(f"picture: wrote {png} ({os.path.getsize(png)} bytes)")
