import klayout.db as db

from . import template as t
from .gds import METAL, CellReadError, cell_conductors, labels, net_metal, obstructions, open_cell, region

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
    # a LEF polygon has no holes, so a shape with holes is written as the pieces of its decomposition
    pieces = db.Region()
    for polygon in region.merged().each():
        pieces += db.Region(polygon).decompose_trapezoids_to_region() if polygon.holes() else db.Region(polygon)
    lines = []
    for polygon in pieces.each():
        if polygon.is_box():
            b = polygon.bbox()
            lines.append(f'        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;')
        else:
            points = ' '.join(f'{um(p.x)} {um(p.y)}' for p in polygon.each_point_hull())
            lines.append(f'        POLYGON {points} ;')
    return lines


def port_layers(shapes):
    lines = []
    for layer_name in METAL:
        if not shapes[layer_name].is_empty():
            lines += [f'      LAYER {layer_name} ;'] + rects(shapes[layer_name])
    return lines


def cell_lef(gds, cell_name, ports, outputs):
    try:
        layout, cell, boundary = open_cell(gds, cell_name)
    except CellReadError as error:
        raise LefError(str(error)) from None

    layers = cell_conductors(cell, layout)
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

    # each port takes all of its net's metal, so that only other nets' metal is an obstruction
    nets = []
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
                rail = layers['met1'].interacting(db.Region(db.Box(0, y - 1, boundary.width(), y + 1)))
                if rail.is_empty():
                    raise LefError(f'{gds}: no met1 rail for {name}')
                shapes = net_metal(rail, layers, 'met1')
                nets.append(shapes)
                out += [f'  PIN {name}', '    DIRECTION INOUT ;', f'    USE {use} ;', '    SHAPE ABUTMENT ;',
                        '    PORT'] + port_layers(shapes) + ['    END', f'  END {name}']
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
        if layers['li1'].interacting(probe).is_empty() or li1_pins.interacting(probe).is_empty():
            raise LefError(f'{gds}: pin {name} has no li1 pin shape under its label')
        shapes = net_metal(probe, layers)
        nets.append(shapes)
        direction = 'OUTPUT' if name in outputs else 'INPUT'
        out += [f'  PIN {name}', f'    DIRECTION {direction} ;', '    USE SIGNAL ;',
                '    PORT'] + port_layers(shapes) + ['    END', f'  END {name}']

    out += ['  OBS']
    for layer_name, obstruction in obstructions(layers, nets).items():
        if not obstruction.is_empty():
            out += [f'      LAYER {layer_name} ;'] + rects(obstruction)
    out += ['  END', f'END {cell_name}', '', 'END LIBRARY', '']
    return '\n'.join(out)
