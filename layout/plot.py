#!/usr/bin/env python3
# Core layout picture
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"plot: {GDS} missing, run make layout first")

# draw every level with the kit's colours, without the tap-density marker that Magic adds
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
for layer in view.each_layer():
    if layer.source_layer == 81 and layer.source_datatype == 14:
        layer.visible = False
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"plot: {PNG}, {WIDTH} x {height} pixels, {os.path.getsize(PNG) // 1024} kB")
