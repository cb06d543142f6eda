import os

import pya

gds = globals().get("gds", "")
png = globals().get("png", "")
lyp = globals().get("lyp", "")
width = 760
margin = 44
bars = (0.5, 1, 2, 5, 10, 20, 50, 100)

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
# shapes as outlines: the fill patterns hide the wiring and triple the file size
view.set_config("no-stipple", "true")
view.max_hier()

box = view.cellview(0).layout().top_cell().dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    raise RuntimeError(f"render.py: the top cell of {gds} is empty")

# a narrow border for labels at the edges, and a scale bar below the cell, the longest round
# length within a third of its width
pad = 0.02 * box.width()
scale = width / (box.width() + 2 * pad)
below = margin / scale
bar = max([length for length in bars if length <= box.width() / 3] or [bars[0]])
ruler = pya.Annotation()
ruler.p1 = pya.DPoint(box.left, box.bottom - 0.55 * below)
ruler.p2 = pya.DPoint(box.left + bar, box.bottom - 0.55 * below)
ruler.style = pya.Annotation.StyleRuler
ruler.fmt = f"{bar:g} um"
view.insert_annotation(ruler)

shown = pya.DBox(box.left - pad, box.bottom - below, box.right + pad, box.top + pad)
height = max(1, round(width * shown.height() / shown.width()))
view.zoom_box(shown)
view.save_image(png, width, height)
if not os.path.isfile(png):
    raise RuntimeError(f"render.py: KLayout wrote no {png}")
print(f"size_um = {box.width():.3f} {box.height():.3f}")
print(f"bar_um = {bar:g}")
