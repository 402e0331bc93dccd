# doc/stage1_layout.png from the stage1 GDS

import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("STAGE1_GDS", "build/stage1.gds")
PICTURE = os.environ.get("STAGE1_PNG", "doc/stage1_layout.png")
# main layers only, so that the picture stays small
SHOWN = {(31, 0): "NWell", (44, 0): "ThickGateOx", (1, 0): "Activ", (5, 0): "GatPoly", (128, 0): "PolyRes",
         (8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
         (36, 0): "MIM", (126, 0): "TopMetal1"}

print(f"render: reading {GDS}")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# hide everything but the main layers
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PICTURE, 900, 1200)
print(f"render: wrote {PICTURE} ({os.path.getsize(PICTURE) // 1024} kB), generated from {GDS}")
