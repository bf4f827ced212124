from pathlib import Path

import klayout.db as db

from . import template as t


# the layers that a port or an obstruction lists, with the contacts between them so that
# a router keeps its own mcons clear of the cell's
METAL = ('li1', 'mcon', 'met1')


class CellReadError(Exception):
    pass


def open_cell(path, cell_name):
    # the layout, the cell and its prBoundary box
    path = Path(path)
    if not path.is_file():
        raise CellReadError(f'{path}: no such GDS file')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CellReadError(f'{path}: cannot be read ({error})') from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CellReadError(f'{path} has no cell {cell_name}')
    boundary = region(cell, layout, 'pr_boundary').bbox()
    if boundary.empty():
        raise CellReadError(f'{path} has no prBoundary')
    return layout, cell, boundary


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


def conductors(li1, mcon, met1, licon, poly, diff):
    # source and drain pieces are diffusion less the gates, each one node
    return {
        'li1': li1.merged(),
        'mcon': mcon.merged(),
        'met1': met1.merged(),
        'poly_licon': (licon - licon.interacting(diff)).merged(),
        'diff_licon': licon.interacting(diff).merged(),
        'poly': poly.merged(),
        'terminals': (diff - poly).merged(),
    }


def cell_conductors(cell, layout):
    return conductors(*(region(cell, layout, name) for name in ('li1', 'mcon', 'met1', 'licon1', 'poly', 'diff')))


def through(via, layer, net):
    return layer.interacting(via.interacting(net))


def net_metal(seed, layers, layer='li1'):
    # the li1, mcon and met1 of the net whose shape on layer touches seed, joined through mcon, poly and diffusion
    li1 = layers['li1'].interacting(seed) if layer == 'li1' else db.Region()
    met1 = layers['met1'].interacting(seed) if layer == 'met1' else db.Region()
    while True:
        grown_li1 = li1 + layers['li1'].interacting(layers['mcon'].interacting(met1))
        grown_li1 += through(layers['poly_licon'], layers['li1'],
                             through(layers['poly_licon'], layers['poly'], grown_li1))
        grown_li1 += through(layers['diff_licon'], layers['li1'],
                             through(layers['diff_licon'], layers['terminals'], grown_li1))
        grown_li1.merge()
        grown_met1 = (met1 + layers['met1'].interacting(layers['mcon'].interacting(grown_li1))).merged()
        if grown_li1.count() == li1.count() and grown_met1.count() == met1.count():
            return {'li1': li1, 'mcon': layers['mcon'].interacting(li1), 'met1': met1}
        li1, met1 = grown_li1, grown_met1


def obstructions(layers, nets):
    # the metal that none of the given nets owns
    owned = {name: db.Region() for name in METAL}
    for shapes in nets:
        for name in METAL:
            owned[name] += shapes[name]
    return {name: layers[name] - owned[name] for name in METAL}
