# rsb_core layout picture (make layout-png)
import os
import sys
import pya

GDS = "build/gds/rsb_core.gds"
PNG = "doc/rsb_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# diffusion, poly, Metal1 to Metal3 with their vias, n-well
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (19, 0), (29, 0)}

for path, reason in ((GDS, "run make gds first"), (LAYER_PROPERTIES, "PDK_ROOT must name the kit's root")):
    if not os.path.exists(path):
        sys.stderr.write("plot_png.py: %s is missing; %s\n" % (path, reason))
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 1000)
print("wrote", PNG, os.path.getsize(PNG), "bytes")
