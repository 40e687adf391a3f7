# Run as: klayout -zz -rd gds=LAYOUT -rd png=PICTURE -rd lyp=LAYERS -r layout/picture.py
import sys

import pya

for name in ("gds", "png", "lyp"):
    if name not in globals():
        sys.exit(f"picture.py: -rd {name}=... is missing")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
if view.cellview(0).layout().top_cells() == []:
    sys.exit(f"picture.py: {gds} has no top cell")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 700)
box = view.cellview(0).cell.dbbox()
print(f"{gds}: {box.width():.1f} x {box.height():.1f} um, picture {png}")
