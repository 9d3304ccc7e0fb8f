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

# Follow the cell's aspect, with a small margin
box = view.cellview(0).layout().top_cell().dbbox()
margin = 0.02 * max(box.width(), box.height())
frame = box.enlarged(margin, margin)
pixels = int(width)
height = max(60, round(pixels * frame.height() / frame.width()))
view.zoom_box(frame)
view.save_image(png, pixels, height)
