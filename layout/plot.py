# run as: klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(kit)
view.max_hier()

# implant and marker layers hide the devices, so only drawn conductors are shown
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0),
         (19, 0), (29, 0), (36, 0), (128, 0), (24, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(png, 1100, 900)
