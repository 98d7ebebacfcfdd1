# Layout picture: klayout -zz -r doc/plot_layout.py -rd gds=GDS -rd png=PNG
import pya

gds = globals().get("gds", "build/layout/zw_core.gds")
png = globals().get("png", "doc/zw_core_layout.png")
width = int(globals().get("width", "1200"))

# layer, fill colour, dither pattern
STYLE = [
    ((64, 18), 0x80ff80, 1),   # deep n-well
    ((64, 20), 0x40a040, 5),   # n-well
    ((65, 20), 0xc08040, 0),   # diffusion
    ((66, 20), 0xd02020, 0),   # poly
    ((68, 20), 0x4060ff, 5),   # metal 1
    ((69, 20), 0xe040e0, 9),   # metal 2
    ((70, 20), 0x20c0c0, 9),   # metal 3
    ((71, 20), 0xc0c020, 13),  # metal 4
    ((89, 44), 0x808080, 2),   # MIM top plate
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(png, width, height)
