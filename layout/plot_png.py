# Generates docs/rsb_core_layout.png: the drawn core (build/gds/rsb_core.gds, from `make gds`)
# rendered with the kit's layer colours, diffusion, poly, Metal1 to Metal3 and the n-well shown.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_png.py
# (make layout-png)
import os
import sys
import pya

GDS = "build/gds/rsb_core.gds"
PNG = "docs/rsb_core_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (19, 0), (29, 0)}

for f, why in ((GDS, "run make gds first"), (LYP, "PDK_ROOT must name the kit's root")):
    if not os.path.exists(f):
        sys.stderr.write("plot_png.py: %s is missing; %s\n" % (f, why))
        sys.exit(1)
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 1000)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
