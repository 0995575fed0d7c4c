# ------------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Usage: $PYTHON_EXE scripts/plot_layout.py CELL.gds OUT.png [width_px]
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(layers):
    sys.exit(f"plot_layout: no layer properties {layers}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
print(f"plot_layout: {png} {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")
