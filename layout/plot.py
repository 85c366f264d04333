# Layout picture
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"rendering {gds} to {png}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# size the picture to the macro, its longer side 1100 pixels
box = view.active_cellview().layout().top_cell().dbbox()
if box.height() >= box.width():
    height = 1100
    width = int(height * box.width() / box.height()) + 20
else:
    width = 1100
    height = int(width * box.height() / box.width()) + 20
view.save_image(png, width, height)
