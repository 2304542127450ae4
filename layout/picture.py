import os

import pya

# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(kit)
view.max_hier()

# Fill, thick oxide and text layers hide the devices at this scale
hidden = {(44, 0), (51, 0), (63, 0), (40, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden or properties.source_datatype in (2, 25):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image_with_options(png, 1400, 800, 0, 0, 0, pya.DBox(), False)
