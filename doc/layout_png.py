"""Picture of the drawn pa_core, run as: klayout -zz -r doc/layout_png.py -rd gds=GDS -rd png=PNG"""

import pya

SHOWN = {
    (1, 0): 0x60c060,
    (5, 0): 0xd04040,
    (8, 0): 0x4060e0,
    (10, 0): 0xc0a000,
    (30, 0): 0x00a0a0,
    (50, 0): 0xa040c0,
    (67, 0): 0x808080,
    (126, 0): 0xe08020,
    (134, 0): 0x404040,
    (36, 0): 0xff60a0,
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    color = SHOWN.get((info.layer, info.datatype))
    if color is None:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 1 if info.layer in (134, 126, 36) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.zoom_fit()
view.save_image(png, 1600, 900)
