# Generates doc/plots/bank_layout.png: the drawn bank (build/layout/bank.gds, from
# layout/bank.py) rendered by KLayout with the kit's layer colours.
# Run: $PYTHON_EXE layout/bank_png.py [GDS] [PNG]   (after make layout)
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bank.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/bank_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
# drawing layers only: hide the kit's marker, pin and text layers (they hide the devices)
for p in view.each_layer():
    if p.source_datatype != 0 or p.source_layer in (63, 51, 52, 40, 32, 111, 128):
        p.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 1300)
print("bank_png: %s (%d bytes)" % (png, os.path.getsize(png)))
