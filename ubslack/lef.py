import klayout.db as db

from . import template as t
from .gds import labels, region

SITE_LEF = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ubslack_double
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END ubslack_double

END LIBRARY
"""


class LefError(Exception):
    pass


def um(value):
    return f'{value / 1000:.3f}'


def rects(region):
    lines = []
    for polygon in region.merged().each():
        if polygon.is_box():
            b = polygon.bbox()
            lines.append(f'        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;')
        else:
            points = ' '.join(f'{um(p.x)} {um(p.y)}' for p in polygon.each_point_hull())
            lines.append(f'        POLYGON {points} ;')
    return lines


def cell_lef(gds, cell_name, ports, outputs):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f'{gds} has no cell {cell_name}')
    boundary = region(cell, layout, 'pr_boundary').bbox()
    if boundary.empty():
        raise LefError(f'{gds} has no prBoundary')

    li1 = region(cell, layout, 'li1').merged()
    met1 = region(cell, layout, 'met1').merged()
    li1_pins = region(cell, layout, 'li1_pin')
    texts = {text: db.Point(x, y) for text, x, y in labels(cell, layout, 'li1_label')}

    out = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
           f'MACRO {cell_name}',
           '  CLASS CORE ;',
           f'  FOREIGN {cell_name} ;',
           '  ORIGIN 0.000 0.000 ;',
           f'  SIZE {um(boundary.width())} BY {um(boundary.height())} ;',
           '  SYMMETRY X Y ;',
           '  SITE unithd ;']

    signal_li1 = db.Region()
    supplies = {
        'VGND': ('met1', 'GROUND'),
        'VPWR': ('met1', 'POWER'),
        'VNB': ('pwell', 'GROUND'),
        'VPB': ('nwell', 'POWER'),
    }
    for name in ports:
        if name in supplies:
            layer, use = supplies[name]
            if layer == 'met1':
                y = 0 if name == 'VGND' else t.ROW_HEIGHT
                shape = met1.interacting(db.Region(db.Box(0, y - 1, boundary.width(), y + 1)))
                if shape.is_empty():
                    raise LefError(f'{gds}: no met1 rail for {name}')
                out += [f'  PIN {name}', '    DIRECTION INOUT ;', f'    USE {use} ;', '    SHAPE ABUTMENT ;',
                        '    PORT', '      LAYER met1 ;'] + rects(shape) + ['    END', f'  END {name}']
            else:
                if layer == 'pwell':
                    box = db.Box(0, -t.LI1_RAIL_HALF, boundary.width(), t.LI1_RAIL_HALF)
                else:
                    box = db.Box(-t.NWELL_OVERHANG, t.NWELL[0], boundary.width() + t.NWELL_OVERHANG, t.NWELL[1])
                out += [f'  PIN {name}', '    DIRECTION INOUT ;', f'    USE {use} ;',
                        '    PORT', f'      LAYER {layer} ;'] + rects(db.Region(box)) + ['    END', f'  END {name}']
            continue

        if name not in texts:
            raise LefError(f'{gds}: pin {name} has no label')
        point = texts[name]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        shape = li1.interacting(probe)
        if shape.is_empty() or li1_pins.interacting(probe).is_empty():
            raise LefError(f'{gds}: pin {name} has no li1 pin shape under its label')
        signal_li1 += shape
        direction = 'OUTPUT' if name in outputs else 'INPUT'
        out += [f'  PIN {name}', f'    DIRECTION {direction} ;', '    USE SIGNAL ;',
                '    PORT', '      LAYER li1 ;'] + rects(shape) + ['    END', f'  END {name}']

    rails = met1.interacting(db.Region(db.Box(0, -1, boundary.width(), 1))) + \
        met1.interacting(db.Region(db.Box(0, t.ROW_HEIGHT - 1, boundary.width(), t.ROW_HEIGHT + 1)))
    obstruction_li1 = li1 - signal_li1
    obstruction_met1 = met1 - rails
    out += ['  OBS']
    if not obstruction_li1.is_empty():
        out += ['      LAYER li1 ;'] + rects(obstruction_li1)
    if not obstruction_met1.is_empty():
        out += ['      LAYER met1 ;'] + rects(obstruction_met1)
    out += ['  END', f'END {cell_name}', '', 'END LIBRARY', '']
    return '\n'.join(out)
