# rsb_core layout picture (make layout-png)
import os
import sys
import pya

GDS = "build/gds/rsb_core.gds"
PNG = "doc/rsb_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# diffusion, poly, Metal1 to Metal3 with their vias, n-well
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (19, 0), (29, 0)}
SCALE_UM = 10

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
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()

# scale bar under the cell
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, box.bottom - 3)
bar.p2 = pya.DPoint(box.left + SCALE_UM, box.bottom - 3)
bar.style = pya.Annotation.StyleRuler
bar.fmt = "%d um" % SCALE_UM
view.insert_annotation(bar)

# pin labels, one for each name; a label near one already placed drops 2.5 um on a leader
placed = []
pins = []
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text_string not in [name for name, _ in placed]:
            where = shape.dtext.position()
            drop = sum(1 for _, p in placed if abs(p.x - where.x) < 3 and abs(p.y - where.y) < 1)
            placed.append((shape.text_string, where))
            label = pya.Annotation()
            label.p1 = where
            label.p2 = pya.DPoint(where.x, where.y - 2.5 * drop)
            label.style = pya.Annotation.StyleLine
            label.outline = pya.Annotation.OutlineDiag
            label.fmt = shape.text_string
            view.insert_annotation(label)
            pins.append(shape.text_string)
if not pins:
    sys.stderr.write("plot_png.py: no pin label in %s\n" % GDS)
    sys.exit(1)

view.zoom_box(pya.DBox(box.left - 2, box.bottom - 6, box.right + 2, box.top + 2))
view.save_image(PNG, 900, 1000)
print("wrote", PNG, os.path.getsize(PNG), "bytes; %.2f x %.2f um; pins %s" % (box.width(), box.height(), " ".join(pins)))
