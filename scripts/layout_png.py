import os

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", 800))
if not gds or not png:
    raise ValueError("usage: klayout -zz -r scripts/layout_png.py -rd gds=FILE.gds -rd png=FILE.png [-rd width=800]")
if not os.path.isfile(gds):
    raise FileNotFoundError(f"no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Keep the block's aspect, so a tall block gets a tall picture
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(1, round(width * box.height() / box.width()))
if os.path.exists(png):
    os.remove(png)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
if not os.path.isfile(png):
    raise RuntimeError(f"no picture written to {png}")
