"""Shapes of a gdstk cell, in nm, for the compiler's tests."""

import gdstk


def polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def boxes(cell, layer):
    found = []
    for polygon in polygons(cell, layer):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1)))
    return found


def _box(box):
    x0, y0, x1, y1 = (value / 1000 for value in box)
    return gdstk.rectangle((x0, y0), (x1, y1))


def covered(cell, layer, box):
    """True when the layer's shapes together cover the box."""
    left = gdstk.boolean(_box(box), polygons(cell, layer), "not")
    return sum(abs(shape.area()) for shape in left) < 1e-9


def touches(cell, layer, box):
    return bool(gdstk.boolean(_box(box), polygons(cell, layer), "and"))
