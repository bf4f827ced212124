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

# a cell spans one hd row or two, and its height names its site
SITES = {t.ROW_HEIGHT: 'unithd', 2 * t.ROW_HEIGHT: 'ubslack_double'}

RAIL_USE = {'VGND': 'GROUND', 'VPWR': 'POWER'}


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


def rail_rows(height):
    # rails lie on every row boundary, VGND on the even ones and VPWR on the odd ones
    return [(k * t.ROW_HEIGHT, 'VGND' if k % 2 == 0 else 'VPWR') for k in range(height // t.ROW_HEIGHT + 1)]


def probe(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


def net_ports(seeds, layers, layer):
    # metal that the cell joins is one port, and each piece that it leaves apart is a port of its own
    ports = []
    for seed in seeds:
        if any(not port[layer].interacting(seed).is_empty() for port in ports):
            continue
        ports.append(net_metal(seed, layers, layer))
    return ports


def supply_rails(gds, name, rows, layers, rail_labels, width):
    rails = []
    for y, net in rows:
        if net != name:
            continue
        rail = layers['met1'].interacting(db.Region(db.Box(0, y - 1, width, y + 1)))
        if rail.is_empty():
            raise LefError(f'{gds}: no met1 rail for {name} at y = {um(y)} um')
        named = {text for text, x, y_label in rail_labels if not rail.interacting(probe(x, y_label)).is_empty()}
        if named != {name}:
            found = ', '.join(sorted(named)) or 'nothing'
            raise LefError(f'{gds}: met1 rail at y = {um(y)} um is labelled {found}, not {name}')
        rails.append(rail)
    return rails


def pin(name, direction, use, ports, abutment=False):
    lines = [f'  PIN {name}', f'    DIRECTION {direction} ;', f'    USE {use} ;']
    if abutment:
        lines.append('    SHAPE ABUTMENT ;')
    for port in ports:
        lines += ['    PORT'] + port + ['    END']
    return lines + [f'  END {name}']


def cell_lef(gds, cell_name, ports, outputs):
    try:
        layout, cell, boundary = open_cell(gds, cell_name)
    except CellReadError as error:
        raise LefError(str(error)) from None

    width, height = boundary.width(), boundary.height()
    if height not in SITES:
        raise LefError(f'{gds}: cell height {um(height)} um is neither one hd row '
                       f'({um(t.ROW_HEIGHT)} um) nor two ({um(2 * t.ROW_HEIGHT)} um)')
    rows = rail_rows(height)

    layers = cell_conductors(cell, layout)
    li1_pins = region(cell, layout, 'li1_pin')
    nwell = region(cell, layout, 'nwell').merged()
    texts = labels(cell, layout, 'li1_label')
    rail_labels = labels(cell, layout, 'met1_label')
    nwell_labels = labels(cell, layout, 'nwell_label')

    out = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
           f'MACRO {cell_name}',
           '  CLASS CORE ;',
           f'  FOREIGN {cell_name} ;',
           '  ORIGIN 0.000 0.000 ;',
           f'  SIZE {um(width)} BY {um(height)} ;',
           '  SYMMETRY X Y ;',
           f'  SITE {SITES[height]} ;']

    # each port takes all of its net's metal, so that only other nets' metal is an obstruction
    nets = []
    for name in ports:
        if name in RAIL_USE:
            rails = supply_rails(gds, name, rows, layers, rail_labels, width)
            shapes = net_ports(rails, layers, 'met1')
            nets += shapes
            out += pin(name, 'INOUT', RAIL_USE[name], [port_layers(s) for s in shapes], abutment=True)
            continue

        # wells
        if name == 'VPB':
            seeds = [probe(x, y) for text, x, y in nwell_labels if text == name]
            well = nwell.interacting(sum(seeds, db.Region())) if seeds else db.Region()
            if well.is_empty():
                raise LefError(f'{gds}: VPB has no label on nwell')
            out += pin(name, 'INOUT', 'POWER', [['      LAYER nwell ;'] + rects(well)])
            continue
        if name == 'VNB':
            # pwell is not drawn, so the substrate pin is the strip under each VGND rail
            strips = db.Region()
            for y, net in rows:
                if net == 'VGND':
                    strips.insert(db.Box(0, y - t.LI1_RAIL_HALF, width, y + t.LI1_RAIL_HALF))
            out += pin(name, 'INOUT', 'GROUND', [['      LAYER pwell ;'] + rects(strips)])
            continue

        seeds = [probe(x, y) for text, x, y in texts if text == name]
        if not seeds:
            raise LefError(f'{gds}: pin {name} has no label')
        for seed in seeds:
            if layers['li1'].interacting(seed).is_empty() or li1_pins.interacting(seed).is_empty():
                raise LefError(f'{gds}: pin {name} has no li1 pin shape under its label')
        shapes = net_ports(seeds, layers, 'li1')
        nets += shapes
        direction = 'OUTPUT' if name in outputs else 'INPUT'
        out += pin(name, direction, 'SIGNAL', [port_layers(s) for s in shapes])

    out += ['  OBS']
    for layer_name, obstruction in obstructions(layers, nets).items():
        if not obstruction.is_empty():
            out += [f'      LAYER {layer_name} ;'] + rects(obstruction)
    out += ['  END', f'END {cell_name}', '', 'END LIBRARY', '']
    return '\n'.join(out)
