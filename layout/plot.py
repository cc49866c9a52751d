# PNG of a drawn cell from its GDS, with the kit's layer colours (the PTAT core, or the routed controller)

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ptat_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ptat_core_layout.png"
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()

# Fill, pins and text layers only clutter a picture this small
for layer in view.each_layer():
    if layer.source_datatype in (2, 22, 25):
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 560
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0.0, box, False)
print(f"{png}: {os.path.getsize(png)} bytes")
