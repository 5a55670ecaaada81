import os
import sys

import klayout.lay as lay

GDS = "build/layout/core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = 900
view.save_image(PNG, int(height * box.width() / box.height()) + 20, height)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
