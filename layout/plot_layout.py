# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000

gds, png = sys.argv[1], sys.argv[2]
print(f"reading {gds}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# Hide the PCells' own device names, which clutter a picture this small.
view.set_config("text-visible", "false")

# size the picture to the cell
box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(db.DVector(2, 2)))

os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, height)
print(f"wrote {png}, {WIDTH} x {height} pixels, {os.path.getsize(png) // 1024} kB")
