# Layout plot for the documents, made by make layout-png

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]
print(f"plotting {gds}")

# Load the layout with the kit's colours, flattened
view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()

# Hide marker and text layers, which only clutter the plot
for properties in view.each_layer():
    if properties.source_layer in (26, 51, 52, 63) or properties.source_datatype not in (0,):
        properties.visible = False

# Keep the layout's aspect within a page-wide image
box = view.cellview(0).cell.dbbox()
height = int(min(1200, max(320, 1600 * box.height() / box.width())))
view.zoom_fit()
view.save_image(png, 1600, height)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB), made by make layout-png")
