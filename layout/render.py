# Layout picture of a drawn block

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing: run make all")

# Load with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Write a small picture
view.save_image(png, 900, 640)
print(f"render: wrote {png}")
