# ldo_core layout picture
# This script generates doc/ldo_core_layout.png from build/gds/ldo_core.gds; do not edit the PNG by hand.
import os
import klayout.db as db
import klayout.lay as lay

source = globals().get("gds", "build/gds/ldo_core.gds")
picture = globals().get("png", "doc/ldo_core_layout.png")
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

print(f"reading {source}")
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()

# Show only the layers that tell the floorplan, so the picture stays small.
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(picture, 700, 1600, 0, 0, 0, db.DBox(), False)
print(f"wrote {picture}: {os.path.getsize(picture) // 1024} kB")
