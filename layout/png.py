# Picture of the slice for the design notes: diffusion, poly, metal 1 to 5,
# the wells and the resistor body.
import klayout.lay as lay

COLOURS = {
    (31, 0): 0x8c8c8c,   # NWell
    (1, 0): 0x2e9e2e,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (128, 0): 0xe08a1e,  # PolyRes
    (8, 0): 0x3060e0,    # Metal1
    (10, 0): 0xc040c0,   # Metal2
    (30, 0): 0x20b0b0,   # Metal3
    (50, 0): 0xc8c820,   # Metal4
    (67, 0): 0x909090,   # Metal5
}

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in COLOURS
    if props.visible:
        props.fill_color = COLOURS[key]
        props.frame_color = COLOURS[key]
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(target, 360, int(360 * box.height() / box.width() * 1.04))
