# Layout picture through KLayout
#
# Run as: klayout -zz -r render.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -rd width=PIXELS
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the thick-oxide marker (75/20) where it covers the whole cell. It then
# tells nothing apart and its hatch hides the devices. A marker over part of
# a cell stays, because it shows which devices are thick-oxide.
layout = view.cellview(0).layout()
top = layout.top_cell()
marker = layout.find_layer(75, 20)
if marker is not None:
    covered = pya.Region(top.begin_shapes_rec(marker)).merged()
    if not covered.is_empty() and (pya.Region(top.bbox()) - covered).is_empty():
        layers = view.begin_layers()
        while not layers.at_end():
            props = layers.current()
            if props.source_layer == 75 and props.source_datatype == 20:
                props.visible = False
                view.set_layer_properties(layers, props)
            layers.next()

# Follow the cell's aspect, with a small margin
box = top.dbbox()
margin = 0.02 * max(box.width(), box.height())
frame = box.enlarged(margin, margin)
pixels = int(width)
height = max(60, round(pixels * frame.height() / frame.width()))
view.zoom_box(frame)
view.save_image(png, pixels, height)
