import klayout.db as db

from . import template as t


def region(cell, layout, name):
    index = layout.find_layer(*t.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(cell, layout, name):
    index = layout.find_layer(*t.LAYERS[name])
    found = []
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            found.append((text.string, text.x, text.y))
    return found
