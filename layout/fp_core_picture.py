import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Wells, implants and marker layers hide the devices at this scale.
hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.cellview(0).cell.dbbox()
width = 900
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 1, 1, 0, db.DBox(), False)
