import os

import pya

gds = globals().get("gds", "")
png = globals().get("png", "")
lyp = globals().get("lyp", "")
width = 760

if not gds or not png:
    raise RuntimeError("render.py: give gds and png with -rd")
if not os.path.isfile(gds):
    raise RuntimeError(f"render.py: no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds, False)
if lyp:
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.cellview(0).layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
if not os.path.isfile(png):
    raise RuntimeError(f"render.py: KLayout wrote no {png}")
print(f"size_um = {box.width():.3f} {box.height():.3f}")
