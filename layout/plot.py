# Comparator layout picture

import os
import sys

import klayout.lay as lay

SHOWN = {
    (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44),
    (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
}

gds, png = sys.argv[1], sys.argv[2]
print(f"plotting {gds}")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Show wells, devices and wiring only
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

# Draw every level and write the picture
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 560)
print(f"wrote {png} ({os.path.getsize(png)} bytes)")
