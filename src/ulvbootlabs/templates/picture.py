# KLayout (klayout -zz -r): a PNG of a cell's layout (diff, poly, contacts, li1, mcon, met1, nwell).
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
for ld, color in (("64/20", 0xc0c0c0), ("65/20", 0x00b000), ("65/44", 0x008080), ("66/20", 0xe00000),
                  ("66/44", 0x000000), ("67/20", 0x3050ff), ("67/44", 0x202020), ("68/20", 0xc000c0)):
    p = pya.LayerPropertiesNode()
    p.source = ld + "@1"
    p.fill_color = p.frame_color = color
    p.dither_pattern = 5
    view.insert_layer(view.end_layers(), p)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 480, 360)
