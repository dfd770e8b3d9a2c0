# klayout -zz -r layout/snapshot.py -rd gds=FILE -rd png=FILE [-rd height=PIXELS]
import os

import klayout.db as db
import klayout.lay as lay

gds = globals()["gds"]
png = globals()["png"]
height = int(globals().get("height", 2000))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# implant and marker layers hide the devices, so only the well, diffusion, poly, contacts and
# metal up to Metal3 are drawn
shown = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
width = max(1, int(height * box.width() / box.height()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
