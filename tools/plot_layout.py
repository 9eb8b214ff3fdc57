# Layout plot

# Draw a GDS cell to a PNG with the kit's layer colours, for the datasheet.
# Run with: klayout -b -r tools/plot_layout.py -rd gds=FILE -rd png=FILE
import os

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000

# Load the cell and the kit's layer properties
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide the markers that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer >= 0 and layer.name.split(".")[0] in {"Substrate", "EXTBlock", "TEXT"}:
        layer.visible = False

# Save at a fixed width and the cell's aspect ratio
box = view.cellview(index).cell.dbbox()
height = int(WIDTH_PX * box.height() / box.width())
view.save_image(png, WIDTH_PX, height)
print(f"plot_layout: {gds} to {png}, {WIDTH_PX} x {height} px")
