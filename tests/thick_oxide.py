# Thick-oxide report of a written GDS, run by KLayout from tests/gdscheck.tcl
#
# Prints one line for each finding and DONE at the end, so that a run that
# stops early is never read as clean. Layers are the kit's GDS numbers.
import pya

LAYERS = (("poly", 66, 20), ("diffusion", 65, 20), ("tap", 65, 44),
          ("licon", 66, 44))
HVI = (75, 20)

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
space = int(round(float(spacing) / layout.dbu))


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def box(shape):
    area = shape.bbox().to_dtype(layout.dbu)
    return "%.3f %.3f %.3f %.3f" % (area.left, area.bottom, area.right, area.top)


hvi = region(*HVI)
print("COUNT hvi %d" % hvi.count())
thin = pya.Region()
for name, layer, datatype in LAYERS:
    shapes = region(layer, datatype)
    print("COUNT %s %d" % (name, shapes.count()))
    print("INSIDE %s %d" % (name, shapes.inside(hvi).count()))

    # Shapes outside HVI, and shapes that cross its edge
    for polygon in shapes.not_inside(hvi).each():
        print("OUTSIDE %s %s" % (name, box(polygon)))
    for polygon in shapes.interacting(hvi).not_inside(hvi).each():
        print("STRADDLE %s %s" % (name, box(polygon)))
    if name in ("diffusion", "tap"):
        thin += shapes.outside(hvi)

# Thin-oxide diffusion and tap closer to HVI than the kit's spacing
for pair in hvi.separation_check(thin, space).each():
    print("NEAR %s" % box(pair.bbox()))

# Labels of the top cell
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        print("LABEL %s %d %d" % (shape.text_string, info.layer, info.datatype))
print("DONE")
