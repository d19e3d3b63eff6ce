import os

import pya

gds = os.environ.get("GDS", "build/layout/lna_core.gds")
png = os.environ.get("PNG", "doc/plots/lna_core_layout.png")
size = int(os.environ.get("SIZE", "1200"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colours = {
    (65, 20): 0x00a000, (65, 44): 0x806000, (66, 20): 0xd00000, (66, 13): 0xff60ff,
    (67, 20): 0x9090ff, (68, 20): 0x0060ff, (69, 20): 0xff00ff, (70, 20): 0x00c0c0,
    (71, 20): 0xc08000, (89, 44): 0x404040,
}
layout = view.cellview(0).layout()
for info in layout.layer_infos():
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    colour = colours.get((info.layer, info.datatype))
    props.visible = colour is not None
    if colour is not None:
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2 if info.layer in (70, 71, 89) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = layout.top_cell().dbbox()
view.zoom_box(box.enlarged(pya.DVector(box.width() * 0.02, box.width() * 0.02)))
view.save_image(png, size, int(size * (box.height() + box.width() * 0.04) / (box.width() * 1.04)))
