#!/usr/bin/env python3
# ============================================================================
# csa_core_png.py   picture of the CSA core layout
# ============================================================================
# Run with $PYTHON_EXE, which has the klayout module:
#   $PYTHON_EXE layout/csa_core_png.py [GDS] [PNG]
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/csa_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/csa_core_layout.png"
layers = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 1000)
print(png)
