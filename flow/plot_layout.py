import pya

# Metal, vias and the outline alone; the cells' own layers hide the routing at this size.
SHOWN = {8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134, 189}

view = pya.LayoutView()
view.load_layout(input_path)
view.load_layer_props(layer_props)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = node.source_layer in SHOWN and node.source_datatype in (0, 2)
    view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(output_path, 640, 640)
