import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as t
from .cellview import SUPPLIES
from .gds import METAL, CellReadError, cell_conductors, labels, net_metal, obstructions, open_cell

# a pin needs this many legal access points in each row orientation
LEAST_POINTS = 1

MET1_SPACE = t.KIT['m1.2']
MCON_SPACE = t.KIT['ct.2']
MCON_HALF = t.MCON // 2

# met1 landings of an mcon, with m1.4 on one axis and m1.5 on the other
LANDINGS = [db.Box(-MCON_HALF - x, -MCON_HALF - y, MCON_HALF + x, MCON_HALF + y)
            for x, y in ((30, 60), (60, 30))]

ORIENTATIONS = ('R0', 'MX')


class AccessError(Exception):
    pass


@dataclass
class Abstract:
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)
    signals: list = field(default_factory=list)


def um_to_nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise AccessError(f'{where}: {text!r} is not a number') from None


def statements(text):
    # one statement a line, as the LEF writers of this library and of the kit put them
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split('#', 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(';').split()
        if line.endswith(';'):
            yield number, words
        elif words[0] in ('MACRO', 'PIN', 'PORT', 'OBS', 'END', 'SITE', 'PROPERTYDEFINITIONS') and len(words) <= 2:
            yield number, words
        else:
            raise AccessError(f'line {number}: {line!r} is not a LEF statement')


def shape(statement, where):
    numbers = [um_to_nm(value, where) for value in statement[1:]]
    if statement[0] == 'RECT':
        if len(numbers) != 4:
            raise AccessError(f'{where}: RECT needs four numbers, got {len(numbers)}')
        return db.Polygon(db.Box(*numbers))
    if len(numbers) < 6 or len(numbers) % 2:
        raise AccessError(f'{where}: POLYGON needs three or more points, got {len(numbers)} numbers')
    return db.Polygon([db.Point(numbers[i], numbers[i + 1]) for i in range(0, len(numbers), 2)])


def read_lef(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f'{path}: no such LEF file')
    abstract = None
    size = None
    target = None
    layer = None
    stack = []
    for number, statement in statements(path.read_text()):
        keyword = statement[0]
        if abstract is None:
            if keyword == 'MACRO' and len(statement) == 2 and statement[1] == cell_name:
                abstract = Abstract(cell_name, 0, 0)
            continue
        where = f'{path} line {number}'
        if keyword == 'END' and len(statement) == 2 and statement[1] == cell_name and not stack:
            break
        if keyword == 'SIZE':
            if len(statement) != 4 or statement[2] != 'BY':
                raise AccessError(f'{where}: garbled SIZE')
            size = (um_to_nm(statement[1], where), um_to_nm(statement[3], where))
        elif keyword == 'PIN' and len(statement) == 2:
            stack.append(('PIN', statement[1]))
            abstract.pins[statement[1]] = {name: db.Region() for name in METAL}
        elif keyword == 'USE' and stack and stack[-1][0] == 'PIN' and statement[1:] == ['SIGNAL']:
            abstract.signals.append(stack[-1][1])
        elif keyword == 'PORT':
            if not stack or stack[-1][0] != 'PIN':
                raise AccessError(f'{where}: PORT outside a PIN')
            stack.append(('PORT', None))
            target = abstract.pins[stack[-2][1]]
            layer = None
        elif keyword == 'OBS':
            stack.append(('OBS', None))
            target = abstract.obstructions
            layer = None
        elif keyword == 'LAYER' and len(statement) == 2:
            layer = statement[1]
        elif keyword in ('RECT', 'POLYGON'):
            if not stack or stack[-1][0] not in ('PORT', 'OBS') or layer is None:
                raise AccessError(f'{where}: {keyword} outside a layer of a PORT or OBS')
            polygon = shape(statement, where)
            if layer in METAL:
                target.setdefault(layer, db.Region()).insert(polygon)
        elif keyword == 'END':
            if not stack:
                raise AccessError(f'{where}: unexpected {" ".join(statement)}')
            kind, name = stack.pop()
            if (kind == 'PIN') != (len(statement) == 2) or (kind == 'PIN' and statement[1] != name):
                raise AccessError(f'{where}: {" ".join(statement)} does not close {kind} {name or ""}'.rstrip())
    else:
        if abstract is None:
            raise AccessError(f'{path}: no MACRO {cell_name}')
        raise AccessError(f'{path}: MACRO {cell_name} has no END')
    if size is None:
        raise AccessError(f'{path}: MACRO {cell_name} has no SIZE')
    abstract.width, abstract.height = size
    if not abstract.signals:
        raise AccessError(f'{path}: MACRO {cell_name} has no signal pin')
    for name in abstract.signals:
        if abstract.pins[name]['li1'].is_empty():
            raise AccessError(f'{path}: pin {name} has no li1 shape')
    return abstract


def read_gds(path, cell_name, ports):
    try:
        layout, cell, boundary = open_cell(path, cell_name)
    except CellReadError as error:
        raise AccessError(str(error)) from None

    layers = cell_conductors(cell, layout)
    texts = {text: (x, y) for text, x, y in labels(cell, layout, 'li1_label')}
    abstract = Abstract(cell_name, boundary.width(), boundary.height())
    abstract.signals = [name for name in ports if name not in SUPPLIES]
    for name in abstract.signals:
        if name not in texts:
            raise AccessError(f'{path}: pin {name} has no label')
        x, y = texts[name]
        abstract.pins[name] = net_metal(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)), layers)
        if abstract.pins[name]['li1'].is_empty():
            raise AccessError(f'{path}: the label of pin {name} is on no li1')
    abstract.obstructions = obstructions(layers, abstract.pins.values())
    return abstract


def oriented(shapes, orientation, height):
    if orientation == 'R0':
        return shapes
    return shapes.transformed(db.Trans(db.Trans.M0, db.Vector(0, height)))


def clear_landings(x, y, foreign):
    # the met1 landings of an mcon at (x, y) that keep m1.2 from the foreign met1
    found = []
    for landing in LANDINGS:
        cover = db.Region(landing.moved(x, y))
        near = foreign.interacting(cover.sized(MET1_SPACE))
        if (near & cover).is_empty() and near.separation_check(cover, MET1_SPACE).is_empty():
            found.append(landing.moved(x, y))
    return found


def clear_of_mcons(x, y, mcons):
    # an mcon at (x, y) either is one that the cell draws or keeps ct.2 from all of them
    square = db.Region(db.Box(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF))
    near = mcons.interacting(square.sized(MCON_SPACE))
    if near.count() == 1 and (near ^ square).is_empty():
        return True
    return (near & square).is_empty() and near.separation_check(square, MCON_SPACE).is_empty()


def landings(abstract, pin, orientation):
    # mcons on the li1 track points inside the pin, each with the met1 landings that keep clear of other nets
    own = oriented(abstract.pins[pin]['li1'].merged(), orientation, abstract.height)
    foreign = abstract.obstructions.get('met1', db.Region()).dup()
    mcons = abstract.obstructions.get('mcon', db.Region()).dup()
    for name, shapes in abstract.pins.items():
        mcons += shapes['mcon']
        if name != pin:
            foreign += shapes['met1']
    foreign = oriented(foreign.merged(), orientation, abstract.height)
    mcons = oriented(mcons.merged(), orientation, abstract.height)

    found = []
    for x in range(t.TRACK_X0, abstract.width, t.SITE_WIDTH):
        for y in range(t.TRACK_Y0, abstract.height, t.TRACK_PITCH_Y):
            mcon = db.Region(db.Box(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF))
            if (mcon - own).is_empty() and clear_of_mcons(x, y, mcons):
                found += [((x, y), cover) for cover in clear_landings(x, y, foreign)]
    return found


def access_points(abstract, pin, orientation):
    return sorted({point for point, _ in landings(abstract, pin, orientation)})


def apart(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy >= MET1_SPACE * MET1_SPACE


def pattern(abstract, orientation):
    # one landing for every pin, all keeping m1.2 to each other, as the router must reach all pins at once
    options = [(pin, landings(abstract, pin, orientation)) for pin in abstract.signals]
    options.sort(key=lambda item: len(item[1]))
    chosen = {}

    def place(index):
        if index == len(options):
            return True
        pin, choices = options[index]
        for point, cover in choices:
            if all(apart(cover, other) for _, other in chosen.values()):
                chosen[pin] = (point, cover)
                if place(index + 1):
                    return True
                del chosen[pin]
        return False

    return {pin: point for pin, (point, _) in chosen.items()} if place(0) else None


def count(abstract):
    return {pin: {orientation: access_points(abstract, pin, orientation) for orientation in ORIENTATIONS}
            for pin in abstract.signals}


def check(abstract, least=LEAST_POINTS):
    found = count(abstract)
    short = [f'{pin} has {len(points)} in {orientation}'
             for pin, by_orientation in found.items() for orientation, points in by_orientation.items()
             if len(points) < least]
    if short:
        raise AccessError(f'{abstract.name}: too few access points (at least {least} needed): ' + ', '.join(short))
    for orientation in ORIENTATIONS:
        if pattern(abstract, orientation) is None:
            raise AccessError(f'{abstract.name}: in {orientation} no choice of one access point for every pin '
                              f'keeps their met1 landings m1.2 apart')
    return found


def summary(found):
    return ', '.join(f'{pin} {"/".join(str(len(points)) for points in by_orientation.values())}'
                     for pin, by_orientation in found.items())


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.access')
    parser.add_argument('cell')
    parser.add_argument('--lef')
    parser.add_argument('--gds')
    parser.add_argument('--ports', help='the cell port order, for a GDS')
    args = parser.parse_args()
    try:
        if args.lef:
            abstract = read_lef(args.lef, args.cell)
        elif args.gds and args.ports:
            abstract = read_gds(args.gds, args.cell, args.ports.split())
        else:
            parser.error('give --lef, or --gds with --ports')
        found = check(abstract)
    except AccessError as error:
        sys.exit(str(error))
    for pin, by_orientation in found.items():
        for orientation, points in by_orientation.items():
            places = ' '.join(f'({x / 1000:.2f},{y / 1000:.2f})' for x, y in points)
            print(f'{pin} {orientation} {len(points)}: {places}')


if __name__ == '__main__':
    main()
