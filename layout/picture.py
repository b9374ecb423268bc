# PNG of one layout (klayout -zz -rd gds=... -rd png=... -rd lyp=... -r layout/picture.py)
import pya

WIDTH = 1000
HEIGHT = 500
MARGIN = 1.0

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# the ports are the only texts worth reading at this scale
for layer in view.each_layer():
    if layer.source_layer == 63 or layer.source_layer == 51:
        layer.visible = False

extent = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
scale = min(WIDTH / extent.width(), HEIGHT / extent.height())
view.save_image_with_options(png, int(scale * extent.width()), int(scale * extent.height()), 0, 0, 0, extent, False)
