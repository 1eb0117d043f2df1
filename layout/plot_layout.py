import pya

# Batch render of the drawn core with the kit's layer colours.
view = pya.LayoutView()
view.load_layout(input_path)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(output_path, 720, 720)
