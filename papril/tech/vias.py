"""Via cells with their own pads, from one cut level up to a whole stack."""
import math

import numpy as np
import laygo2

from papril.tech.layers import CUT_METALS, METALS, RULES

LIBRARY = "papril_via"

# name -> {layer: [(x0, y0, x1, y1), ...]}, centred on the origin, in nm
CELLS = {}


def _snap_up(value, grid=10):
    return int(math.ceil(value / grid) * grid)


def cut_array(cut, width, height):
    rule = RULES[cut]
    enclosure = max(max(RULES[cut]["below"]), max(RULES[cut]["above"]))
    size = rule["size"]

    def count(span, space):
        return max(0, int((span - 2 * enclosure + space) // (size + space)))

    space = rule["space"]
    cols, rows = count(width, space), count(height, space)
    if cols > 3 and rows > 3:
        space = rule["array_space"]
        cols, rows = count(width, space), count(height, space)
    if cols < 1 or rows < 1:
        raise ValueError(f"a {width} x {height} nm footprint holds no {cut} cut")
    boxes = []
    x0 = -((cols - 1) * (size + space) + size) // 2
    y0 = -((rows - 1) * (size + space) + size) // 2
    for i in range(cols):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            boxes.append((x, y, x + size, y + size))
    return boxes


def _pad(metal, width, height):
    rule = RULES[metal]
    width = max(width, rule["width"])
    height = max(height, rule["width"])
    if width * height < rule["area"]:
        side = _snap_up(math.sqrt(rule["area"]))
        width, height = max(width, side), max(height, side)
    return (-width // 2, -height // 2, width // 2, height // 2)


def via(bottom, top, width, height):
    """Template of a via from metal bottom to metal top filling a width x height footprint."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if upper <= lower:
        raise ValueError(f"via from {bottom} to {top}: the top metal must lie above the bottom one")
    width, height = _snap_up(width, 20), _snap_up(height, 20)
    name = f"via_{bottom}_{top}_{width}x{height}"
    if name not in CELLS:
        shapes = {}
        for metal in METALS[lower:upper + 1]:
            shapes[metal] = [_pad(metal, width, height)]
        for cut, (below, above) in CUT_METALS.items():
            if METALS.index(below) >= lower and METALS.index(above) <= upper:
                shapes[cut] = cut_array(cut, width, height)
        CELLS[name] = shapes
    x0 = min(b[0] for boxes in CELLS[name].values() for b in boxes)
    y0 = min(b[1] for boxes in CELLS[name].values() for b in boxes)
    return laygo2.object.template.NativeInstanceTemplate(
        libname=LIBRARY, cellname=name, bbox=np.array([[x0, y0], [-x0, -y0]]), pins=None)
