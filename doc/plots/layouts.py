#------------------------------------------------------------------------------
# layouts.py  PNG pictures of the drawn blocks
#------------------------------------------------------------------------------
# KLayout's renderer has no Tcl binding, so this one picture script is Python,
# run with the kit tools' interpreter ($PYTHON_EXE has the klayout module).

import os
import sys

import klayout.lay as lay

here = os.path.dirname(os.path.abspath(__file__))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

for cell in sys.argv[1:]:
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(gds + " is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    png = os.path.join(here, cell + ".png")
    view.save_image(png, 640, 480)
    print("wrote " + png)
