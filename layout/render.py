# ----------------------------------------------------------------------
# render.py    PNG view of a built GDS
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/render.py GDS PNG WIDTH HEIGHT

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 5:
    sys.exit("usage: render.py GDS PNG WIDTH HEIGHT")
gds, png = sys.argv[1], sys.argv[2]
width, height = int(sys.argv[3]), int(sys.argv[4])
if not os.path.isfile(gds):
    sys.exit(f"render.py: no GDS {gds}")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                          "libs.tech", "klayout", "tech", "sky130A.lyp")
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.load_layer_props(properties)
view.zoom_fit()
view.save_image(png, width, height)
