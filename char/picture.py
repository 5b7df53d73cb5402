import re
import sys
from pathlib import Path
from xml.sax.saxutils import escape

import pya

SCALE = 60.0  # px per um
MARGIN = 0.5  # um, clears the NWell overhang

# LAYERS, bottom to top: name, layer, datatype, colour, fill opacity
LAYERS = [
    ("NWell", 31, 0, "#268c6b", 0.25),
    ("pSD", 14, 0, "#ccb899", 0.0),
    ("Activ", 1, 0, "#00ff00", 0.4),
    ("GatPoly", 5, 0, "#bf4026", 0.5),
    ("Cont", 6, 0, "#00ffff", 0.8),
    ("Metal1", 8, 0, "#39bfff", 0.45),
]
LABEL_LAYER = (8, 25)  # Metal1.text, where Magic writes the pin labels
BOUNDARY_COLOUR = "#9900e6"


def fail(message):
    sys.stderr.write("picture.py: %s\n" % message)
    sys.exit(1)


def number(value):
    return "%.2f" % value


def point(x, y, height):
    return number((x + MARGIN) * SCALE), number((height + MARGIN - y) * SCALE)


def contour(points, height):
    return "M " + " L ".join("%s %s" % point(x, y, height) for x, y in points) + " Z"


def read_cell(path):
    if not path.is_file():
        fail("%s: no such file" % path)
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail("%s: %s" % (path, str(error).splitlines()[0]))
    top = layout.cell(path.stem)
    if top is None:
        fail("%s: no cell %s" % (path, path.stem))
    return layout, top


def cell_size(path):
    lef = path.parent.parent / "views" / "lef" / (path.stem + ".lef")
    if not lef.is_file():
        fail("%s: no such file" % lef)
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.M)
    if match is None:
        fail("%s: no SIZE line" % lef)
    return float(match.group(1)), float(match.group(2))


def outline(polygon, dbu, height):
    contours = [polygon.each_point_hull()]
    contours += [polygon.each_point_hole(n) for n in range(polygon.holes())]
    return " ".join(contour(((p.x * dbu, p.y * dbu) for p in points), height) for points in contours)


def layer_paths(layout, top, layer, datatype, height):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = pya.Region(top.begin_shapes_rec(index)).merged()
    return sorted(outline(polygon, layout.dbu, height) for polygon in region.each())


def pin_labels(layout, top):
    index = layout.find_layer(*LABEL_LAYER)
    if index is None:
        return []
    texts = pya.Texts(top.begin_shapes_rec(index))
    return sorted((text.string, text.x * layout.dbu, text.y * layout.dbu) for text in texts.each())


def render(layers, labels, width, height):
    size = (number((width + 2 * MARGIN) * SCALE), number((height + 2 * MARGIN) * SCALE))
    lines = ['<?xml version="1.0" encoding="UTF-8"?>',
             '<svg xmlns="http://www.w3.org/2000/svg" width="%s" height="%s" viewBox="0 0 %s %s">' % (size + size),
             '<rect width="%s" height="%s" fill="#ffffff"/>' % size]

    # shapes
    for (name, _, _, colour, opacity), paths in zip(LAYERS, layers):
        if not paths:
            continue
        fill = 'fill="%s" fill-opacity="%.2f" fill-rule="evenodd"' % (colour, opacity) if opacity else 'fill="none"'
        # Every stroke names its opacity because the ImageMagick SVG renderer drops strokes on
        # unfilled shapes otherwise.
        lines.append('<g id="%s" %s stroke="%s" stroke-opacity="1" stroke-width="1">' % (name, fill, colour))
        lines += ['<path d="%s"/>' % d for d in paths]
        lines.append('</g>')

    # boundary and pins
    corners = [(0, 0), (width, 0), (width, height), (0, height)]
    lines.append('<path d="%s" fill="none" stroke="%s" stroke-opacity="1" stroke-width="1.5"/>'
                 % (contour(corners, height), BOUNDARY_COLOUR))
    lines.append('<g font-family="sans-serif" font-size="14" text-anchor="middle" dominant-baseline="central">')
    lines += ['<text x="%s" y="%s">%s</text>' % (point(x, y, height) + (escape(name),))
              for name, x, y in labels]
    lines.append('</g>')
    lines.append('</svg>')
    return "\n".join(lines) + "\n"


def main():
    if "gds" not in globals() or "svg" not in globals():
        fail("usage: klayout -zz -r char/picture.py -rd gds=CELL.gds -rd svg=CELL.svg")
    source = Path(gds)
    layout, top = read_cell(source)
    width, height = cell_size(source)

    layers = [layer_paths(layout, top, layer, datatype, height) for _, layer, datatype, _, _ in LAYERS]
    if not any(layers):
        fail("%s: no shapes on the drawn layers" % source)

    target = Path(svg)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(render(layers, pin_labels(layout, top), width, height), encoding="utf-8")


main()
