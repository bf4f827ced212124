import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from . import template as t
from .finish import add_rails, box_region, row_bands
from .gds import CellReadError, conductors, labels, net_metal, open_cell, region
from .lef import um

LI_SPACE = t.KIT['li.3']
LI_WIDTH = t.KIT['li.1']
LI_AREA = t.KIT['li.6']
WIRE_HALF = LI_WIDTH // 2
# the cut leaves li.3 between the crossing wire and each end of the rail
CUT_HALF = WIRE_HALF + LI_SPACE

ROW = t.ROW_HEIGHT
HEIGHT = 2 * ROW
MIRROR = db.Trans(db.Trans.M0, 0, HEIGHT)

DRAWN = ('diff', 'poly', 'licon1', 'li1', 'mcon', 'met1', 'nwell', 'nsdm', 'psdm', 'hvtp', 'npc')
HALVES = ('lower', 'upper')


class StitchError(Exception):
    pass


@dataclass
class Half:
    where: str
    width: int
    shapes: dict
    texts: list
    pins: db.Region


@dataclass(frozen=True)
class Crossing:
    net: str
    x: int


def probe(x, y):
    return box_region(x - 1, y - 1, x + 1, y + 1)


def tracks(width):
    return range(t.TRACK_X0, width, t.SITE_WIDTH)


def read_half(where, gds, cell_name):
    try:
        layout, cell, boundary = open_cell(gds, cell_name)
    except CellReadError as error:
        raise StitchError(f'{where} half: {error}') from None
    if boundary.height() != ROW:
        raise StitchError(f'{gds}: {where} half {cell_name} is {um(boundary.height())} um high, '
                          f'not one hd row ({um(ROW)} um)')
    if boundary.left or boundary.bottom or boundary.width() % t.SITE_WIDTH:
        raise StitchError(f'{gds}: {where} half {cell_name} has its prBoundary {boundary} off the site grid')
    # a region read from a layout reads it lazily, and merging one that holds a single shape
    # still does, so every one is copied shape by shape before the layout goes out of scope
    def copy(name):
        return db.Region(list(region(cell, layout, name).merged().each()))

    shapes = {name: copy(name) for name in DRAWN}
    return Half(where, boundary.width(), shapes, labels(cell, layout, 'li1_label'), copy('li1_pin'))


def pad(half, width):
    # the finisher's template, drawn again over the whole width, which adds only the padding
    shapes = {name: half.shapes[name].dup() for name in DRAWN}
    shapes['li1'], shapes['met1'], shapes['mcon'] = add_rails(shapes['li1'], shapes['met1'], shapes['mcon'], width, ROW)
    for name, band in row_bands(width).items():
        shapes[name] += band
    return {name: shapes[name].merged() for name in DRAWN}


def placed(half, width):
    shapes = pad(half, width)
    texts = half.texts
    pins = half.pins
    if half.where == 'upper':
        shapes = {name: shapes[name].transformed(MIRROR) for name in DRAWN}
        texts = [(text, x, HEIGHT - y) for text, x, y in texts]
        pins = pins.transformed(MIRROR)
    return shapes, texts, pins


def nets(shapes, texts):
    # each labelled net's li1, mcon and met1 in the stitched frame
    layers = conductors(*(shapes[name] for name in ('li1', 'mcon', 'met1', 'licon1', 'poly', 'diff')))
    found = {}
    for text, x, y in texts:
        if text in found:
            continue
        seed = probe(x, y)
        if layers['li1'].interacting(seed).is_empty():
            raise StitchError(f'label {text} is on no li1')
        found[text] = net_metal(seed, layers)
    return found


# middle rail

def rail_band(width):
    return db.Box(0, ROW - t.LI1_RAIL_HALF, width, ROW + t.LI1_RAIL_HALF)


def describe(crossing):
    return f'the crossing of {crossing.net} at x = {um(crossing.x)} um'


def cut_rail(li1, mcon, crossings, width):
    # the middle li1 rail is cut where each crossing passes and every piece left must still
    # reach the met1 rail through an mcon of its own, since the finisher tied it only once
    crossings = sorted(crossings, key=lambda c: c.x)
    band = rail_band(width)
    for crossing in crossings:
        if crossing.x - CUT_HALF <= 0:
            raise StitchError(f'{describe(crossing)} comes within li.3 of the left cell edge, '
                              f'with no middle li1 rail left between them')
        if crossing.x + CUT_HALF >= width:
            raise StitchError(f'{describe(crossing)} comes within li.3 of the right cell edge, '
                              f'with no middle li1 rail left between them')
    for first, second in zip(crossings, crossings[1:]):
        if second.x - first.x <= 2 * CUT_HALF:
            raise StitchError(f'{describe(first)} and {describe(second)} are too close for li.3, '
                              f'with no middle li1 rail left between their wires')

    cuts = db.Region()
    for crossing in crossings:
        cuts.insert(db.Box(crossing.x - CUT_HALF, band.bottom, crossing.x + CUT_HALF, band.top))
    li1 = (li1 - cuts).merged()
    pieces = (li1 & db.Region(band)).merged()
    row = mcon.interacting(db.Region(band))
    kept = row.inside(pieces)
    mcon = (mcon - (row - kept)).merged()

    ends = ['the left cell edge'] + [describe(c) for c in crossings] + ['the right cell edge']
    for k, piece in enumerate(sorted(pieces.each(), key=lambda p: p.bbox().left)):
        where = f'the middle li1 rail between {ends[k]} and {ends[k + 1]}'
        if kept.interacting(db.Region(piece)).is_empty():
            raise StitchError(f'{where} keeps no mcon to the met1 rail')
        if li1.interacting(db.Region(piece)).area() < LI_AREA:
            raise StitchError(f'{where} is smaller than li.6')
    return li1, mcon


# crossing wires

def reach(net_li1, x, half):
    # the end of the net's li1 nearest the middle rail in the wire's column
    bottom, top = (0, ROW) if half == 'lower' else (ROW, HEIGHT)
    column = net_li1 & box_region(x - WIRE_HALF, bottom - t.LI1_RAIL_HALF, x + WIRE_HALF, top + t.LI1_RAIL_HALF)
    if column.is_empty():
        return None
    return column.bbox().top if half == 'lower' else column.bbox().bottom


def crossing_wire(crossing, lower, upper, li1):
    x = crossing.x
    ends = {}
    for half, net in (('lower', lower), ('upper', upper)):
        ends[half] = reach(net['li1'], x, half)
        if ends[half] is None:
            raise StitchError(f'{describe(crossing)}: {crossing.net} has no li1 in that column in the {half} half')
    wire = box_region(x - WIRE_HALF, ends['lower'], x + WIRE_HALF, ends['upper'])

    own = (lower['li1'] + upper['li1']).merged()
    others = li1 - own
    stub = wire - own
    grown = (own + wire).merged()
    near = wire.sized(LI_SPACE)
    if not (others & stub).is_empty():
        raise StitchError(f'{describe(crossing)}: its li1 wire would short to another net')
    if not others.separation_check(stub, LI_SPACE).is_empty():
        raise StitchError(f'{describe(crossing)}: its li1 wire comes within li.3 of another net')
    faults = grown.width_check(LI_WIDTH).edges() + grown.notch_check(LI_SPACE).edges()
    if not faults.interacting(near).is_empty():
        raise StitchError(f'{describe(crossing)}: its li1 wire leaves a notch or neck below li.1 or li.3')
    if grown.interacting(wire).count() != 1:
        raise StitchError(f'{describe(crossing)}: its li1 wire does not join the net of both halves')
    return wire


def candidates(net, lower, upper, width):
    # li1 tracks where the net reaches the column in both halves, shortest wire first
    found = []
    for x in tracks(width):
        below = reach(lower['li1'], x, 'lower')
        above = reach(upper['li1'], x, 'upper')
        if below is not None and above is not None:
            found.append((above - below, x))
    return [Crossing(net, x) for _, x in sorted(found)]


def check_names(crossings, named, ports):
    for crossing in crossings:
        missing = [half for half in HALVES if crossing.net not in named[half]]
        if len(missing) == 2:
            raise StitchError(f'crossing {crossing.net}: neither half has a label {crossing.net}')
        if missing:
            present, = set(HALVES) - set(missing)
            raise StitchError(f'crossing {crossing.net}: only the {present} half has a label {crossing.net}')
    crossed = {crossing.net for crossing in crossings}
    for net in sorted(named['lower'] & named['upper']):
        if net not in crossed and (ports is None or net in ports):
            raise StitchError(f'{net} is labelled in both halves but no crossing joins it')


def join(crossings, halves, shapes, width, ports):
    named = {half: set(halves[half]) for half in HALVES}
    li1, mcon = shapes['li1'], shapes['mcon']

    # given crossings
    if crossings is not None:
        crossings = [Crossing(net, x) for net, x in crossings]
        check_names(crossings, named, ports)
        li1, mcon = cut_rail(li1, mcon, crossings, width)
        for crossing in crossings:
            li1 = (li1 + crossing_wire(crossing, halves['lower'][crossing.net],
                                       halves['upper'][crossing.net], li1)).merged()
        return li1, mcon, crossings

    # crossings found from the labels
    chosen = []
    for net in sorted(named['lower'] & named['upper']):
        lower, upper = halves['lower'][net], halves['upper'][net]
        reasons = []
        for crossing in candidates(net, lower, upper, width):
            try:
                cut_li1, _ = cut_rail(shapes['li1'], shapes['mcon'], chosen + [crossing], width)
                for done in chosen:
                    cut_li1 = (cut_li1 + crossing_wire(done, halves['lower'][done.net],
                                                       halves['upper'][done.net], cut_li1)).merged()
                crossing_wire(crossing, lower, upper, cut_li1)
            except StitchError as error:
                reasons.append(str(error))
                continue
            chosen.append(crossing)
            break
        else:
            detail = f', the shortest failing with: {reasons[0]}' if reasons else ''
            raise StitchError(f'no crossing of {net} fits the rules on any li1 track{detail}')
    return join([(c.net, c.x) for c in chosen], halves, shapes, width, ports)


# output

def stitch(cell_name, lower, upper, out_gds, crossings=None, ports=None):
    sides = {'lower': read_half('lower', *lower), 'upper': read_half('upper', *upper)}
    width = max(half.width for half in sides.values())

    shapes = {name: db.Region() for name in DRAWN}
    texts, pins, halves = [], db.Region(), {}
    for where, half in sides.items():
        half_shapes, half_texts, half_pins = placed(half, width)
        for name in DRAWN:
            shapes[name] += half_shapes[name]
        halves[where] = nets(half_shapes, half_texts)
        texts += half_texts
        pins += half_pins
    shapes = {name: shapes[name].merged() for name in DRAWN}

    shapes['li1'], shapes['mcon'], crossings = join(crossings, halves, shapes, width, ports)

    # labels and pins of the whole cell's ports only
    if ports is not None:
        for where in HALVES:
            for net, metal in halves[where].items():
                if net not in ports:
                    pins -= pins.interacting(metal['li1'])
        texts = [(text, x, y) for text, x, y in texts if text in ports]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    index = {name: layout.layer(*spec) for name, spec in t.LAYERS.items()}
    outline = db.Box(0, 0, width, HEIGHT)
    for name in DRAWN:
        top.shapes(index[name]).insert(shapes[name])
    top.shapes(index['areaid_sc']).insert(outline)
    top.shapes(index['pr_boundary']).insert(outline)
    top.shapes(index['li1_pin']).insert(pins.merged())
    for text, x, y in texts:
        top.shapes(index['li1_label']).insert(db.Text(text, x, y))

    # rails and wells
    half_mcon = t.MCON // 2
    for text, y in (('VGND', 0), ('VPWR', ROW), ('VGND', HEIGHT)):
        top.shapes(index['met1_pin']).insert(db.Box(0, y - t.MET1_RAIL_HALF, width, y + t.MET1_RAIL_HALF))
        top.shapes(index['met1_label']).insert(db.Text(text, width // 2, y))
    top.shapes(index['nwell_pin']).insert(db.Box(t.TRACK_X0 - half_mcon, ROW - half_mcon,
                                                 t.TRACK_X0 + half_mcon, ROW + half_mcon))
    top.shapes(index['nwell_label']).insert(db.Text('VPB', t.TRACK_X0, ROW))
    for y in (0, HEIGHT):
        top.shapes(index['pwell_pin']).insert(db.Box(t.TRACK_X0 - half_mcon, y - half_mcon,
                                                     t.TRACK_X0 + half_mcon, y + half_mcon))
        top.shapes(index['pwell_label']).insert(db.Text('VNB', t.TRACK_X0, y))

    layout.write(str(out_gds))
    return {'width': width, 'height': HEIGHT, 'crossings': [(c.net, c.x) for c in crossings]}


def half_argument(text):
    path, _, cell = text.rpartition(':')
    return path, cell


def crossing_argument(text):
    net, _, x = text.partition('@')
    return net, round(float(x) * 1000)


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.stitch')
    parser.add_argument('cell')
    parser.add_argument('--lower', type=half_argument, required=True, help='GDS:CELL of the flip-flop half')
    parser.add_argument('--upper', type=half_argument, required=True, help='GDS:CELL of the half to mirror')
    parser.add_argument('--out', required=True)
    parser.add_argument('--cross', type=crossing_argument, action='append',
                        help='NET@X, x in um; without it the crossings are found from the labels')
    parser.add_argument('--no-crossings', action='store_true')
    parser.add_argument('--ports', help='comma-separated signal ports of the whole cell')
    args = parser.parse_args()

    crossings = [] if args.no_crossings else args.cross
    ports = None if args.ports is None else [p for p in args.ports.split(',') if p]
    try:
        result = stitch(args.cell, args.lower, args.upper, args.out, crossings, ports)
    except StitchError as error:
        sys.exit(f'{args.cell}: {error}')
    joined = ', '.join(f'{net} at {um(x)} um' for net, x in result['crossings']) or 'none'
    print(f'{args.cell}: {um(result["width"])} by {um(result["height"])} um, crossings {joined}')


if __name__ == '__main__':
    main()
