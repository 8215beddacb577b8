# Layout image
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"rendering {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()

# Size the image to the layout, 1000 pixels high
box = view.active_cellview().cell.dbbox()
width = int(1000 * box.width() / box.height())
view.save_image(png, width, 1000)
print(f"wrote {png} ({width} x 1000)")
