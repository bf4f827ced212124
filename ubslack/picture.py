import argparse
import sys

import klayout.db as db

from . import template as t
from .gds import CellReadError, open_cell, region

# drawing order, bottom first, with fill colour and opacity
LAYERS = [
    ('nwell', '#d8d8d8', 0.5),
    ('diff', '#3cb043', 0.55),
    ('poly', '#d03030', 0.65),
    ('licon1', '#202020', 0.9),
    ('li1', '#4060ff', 0.4),
    ('mcon', '#e0c000', 0.9),
    ('met1', '#c040c0', 0.3),
]

SCALE = 100


class PictureError(Exception):
    pass


def polygon_path(polygon, height):
    # holes are cut in by a seam, so that an svg polygon shows them
    points = ' '.join(f'{p.x / 1000 * SCALE:.1f},{(height - p.y) / 1000 * SCALE:.1f}'
                      for p in polygon.to_simple_polygon().each_point())
    return f'<polygon points="{points}"/>'


def svg(gds, cell_name, note):
    try:
        layout, cell, boundary = open_cell(gds, cell_name)
    except CellReadError as error:
        raise PictureError(str(error)) from None
    width, height = boundary.width(), boundary.height()
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width / 1000 * SCALE:.0f}" '
             f'height="{height / 1000 * SCALE:.0f}" viewBox="0 0 {width / 1000 * SCALE:.1f} {height / 1000 * SCALE:.1f}">',
             f'<!-- {note} -->',
             '<rect width="100%" height="100%" fill="white"/>']
    for name, colour, opacity in LAYERS:
        shapes = (region(cell, layout, name) & db.Region(boundary)).merged()
        lines.append(f'<g fill="{colour}" fill-opacity="{opacity}" stroke="{colour}" stroke-width="0.5">')
        lines += [polygon_path(polygon, height) for polygon in shapes.each()]
        lines.append('</g>')
    lines.append(f'<rect x="0" y="0" width="{width / 1000 * SCALE:.1f}" height="{height / 1000 * SCALE:.1f}" '
                 f'fill="none" stroke="black" stroke-width="1"/>')
    lines.append('</svg>')
    return '\n'.join(lines) + '\n'


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.picture')
    parser.add_argument('gds')
    parser.add_argument('cell')
    parser.add_argument('svg')
    parser.add_argument('--run', required=True, help='the commit whose build the picture shows')
    args = parser.parse_args()
    note = (f'{args.cell} as built by make layout on commit {args.run}, drawn by python -m ubslack.picture, '
            f'{round(1000 / SCALE)} nm to a unit')
    try:
        text = svg(args.gds, args.cell, note)
    except PictureError as error:
        sys.exit(str(error))
    with open(args.svg, 'w') as handle:
        handle.write(text)


if __name__ == '__main__':
    main()
