#!/usr/bin/env python3
"""Picture of the drawn core for the docs: build/layout/core.gds -> doc/core_layout.png.

Run with a Python that has the klayout module ($PYTHON_EXE on this machine):
    $PYTHON_EXE layout/png.py [GDS] [PNG]
The kit's KLayout layer colours (sky130A.lyp) when they are there.
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 900)
print("wrote", png)
