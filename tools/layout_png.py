# generates doc/rx_frontend_layout.png from build/layout/rx_frontend.gds
# run: klayout -zz -r tools/layout_png.py
import pya

view = pya.LayoutView()
view.load_layout("build/layout/rx_frontend.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# routing and devices only: drop implants, wells and markers
shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (65, 20), (89, 44)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    layer = view.cellview(props.cellview()).layout().get_info(props.layer_index())
    props.visible = (layer.layer, layer.datatype) in shown
    view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image("doc/rx_frontend_layout.png", 1000, 560)
