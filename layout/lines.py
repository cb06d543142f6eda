import os
import xml.etree.ElementTree as ElementTree

import pya

gds = globals().get("gds", "")
lyp = globals().get("lyp", "")
text_purposes = ("text", "label", "pin")


def fail(message):
    raise RuntimeError(f"lines.py: {message}")


if not gds or not lyp:
    fail("give gds and lyp with -rd")
for path in (gds, lyp):
    if not os.path.isfile(path):
        fail(f"no file at {path}")

# layer names of the kit, as name.purpose by layer and datatype
names = {}
for properties in ElementTree.parse(lyp).getroot().iter("properties"):
    name = properties.findtext("name") or ""
    source = (properties.findtext("source") or "").split("@")[0].strip()
    if "." in name and "/" in source:
        layer, datatype = source.split("/")
        names[(int(layer), int(datatype))] = name
by_name = {name: key for key, name in names.items()}

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
unit = layout.dbu
outline = top.bbox()
if outline.empty():
    fail(f"the top cell of {gds} is empty")


def um(value):
    return value * unit


# spans of a shape across a strip one database unit wide
def spans(region, strip, along_y):
    result = []
    for polygon in (region & pya.Region(strip)).merged().each():
        box = polygon.bbox()
        result.append((box.bottom, box.top) if along_y else (box.left, box.right))
    return sorted(result)


def end(region, strip, along_y, axis):
    found = spans(region, strip, along_y)
    if len(found) != 1:
        return None
    low, high = found[0]
    return f"{axis} {um(low + high) / 2:.2f}", um(high - low)


# a line runs along at least half the outline and is less than an eighth as wide as it is long
def direction(box):
    if box.width() >= outline.width() / 2 and 8 * box.height() <= box.width():
        return "horizontal"
    if box.height() >= outline.height() / 2 and 8 * box.width() <= box.height():
        return "vertical"
    return ""


def edges_met(region):
    strips = {
        "left": pya.Box(outline.left, outline.bottom, outline.left + 1, outline.top),
        "right": pya.Box(outline.right - 1, outline.bottom, outline.right, outline.top),
        "bottom": pya.Box(outline.left, outline.bottom, outline.right, outline.bottom + 1),
        "top": pya.Box(outline.left, outline.top - 1, outline.right, outline.top),
    }
    return [edge for edge, strip in strips.items() if not (region & pya.Region(strip)).is_empty()]


lines = []
others = []
labels = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    name = names.get((info.layer, info.datatype), "")
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        labels += 1
        port = shape.text_string
        if "." not in name or name.split(".")[1] not in text_purposes:
            fail(f"label {port} is on layer {info.layer}/{info.datatype}, which is not a text layer of the kit")
        metal = name.split(".")[0]
        if f"{metal}.drawing" not in by_name:
            fail(f"the kit has no {metal}.drawing for label {port}")
        drawing = layout.find_layer(*by_name[f"{metal}.drawing"])
        if drawing is None:
            fail(f"label {port} is on {metal}, which the layout does not draw")

        # the merged top-cell shape under the label
        point = shape.text.trans.disp
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        region = pya.Region(top.shapes(drawing)).merged().interacting(probe)
        if region.is_empty():
            fail(f"label {port} at ({um(point.x):.2f}, {um(point.y):.2f}) sits on no {metal} shape of the top cell")
        box = region.bbox()

        # a line's position and width at each of its ends, and how far each end stops short of the outline
        kind = direction(box)
        if kind == "horizontal":
            first = end(region, pya.Box(box.left, box.bottom, box.left + 1, box.top), True, "y")
            second = end(region, pya.Box(box.right - 1, box.bottom, box.right, box.top), True, "y")
            short = (box.left - outline.left, outline.right - box.right)
        elif kind == "vertical":
            first = end(region, pya.Box(box.left, box.bottom, box.right, box.bottom + 1), False, "x")
            second = end(region, pya.Box(box.left, box.top - 1, box.right, box.top), False, "x")
            short = (box.bottom - outline.bottom, outline.top - box.top)
        if kind and first and second:
            lines.append((kind, first[0], port, metal, first, second, short))
            continue

        met = edges_met(region)
        if not met:
            text = (f"pad of {um(box.width()):.2f} by {um(box.height()):.2f} um at "
                    f"x {um(box.left):.2f} to {um(box.right):.2f}, y {um(box.bottom):.2f} to {um(box.top):.2f}")
        elif len(met) == 1:
            text = f"meets the {met[0]} edge"
        else:
            text = f"meets the {', '.join(met[:-1])} and {met[-1]} edges"
        others.append((port, metal, text))

if labels == 0:
    fail(f"the top cell of {gds} carries no label")
if not lines:
    fail(f"no label of {gds} sits on a line")

print("| Line | Direction | Layer | Width (um) | Left or bottom end (um) | Right or top end (um) | Short of the outline (um) |")
print("|---|---|---|---|---|---|---|")
for kind, _, port, metal, first, second, short in sorted(lines, key=lambda line: (line[0], float(line[1].split()[1]))):
    widths = f"{first[1]:.2f}" if abs(first[1] - second[1]) < unit / 2 else f"{first[1]:.2f}, {second[1]:.2f}"
    print(f"| {port} | {kind} | {metal} | {widths} | {first[0]} | {second[0]} | {um(short[0]):.2f}, {um(short[1]):.2f} |")
if others:
    print()
    print("| Port | Layer | Shape |")
    print("|---|---|---|")
    for port, metal, text in sorted(others):
        print(f"| {port} | {metal} | {text} |")
