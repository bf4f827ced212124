import re

import klayout.db as db
import pytest

from test_finish import write_generated
from ubslack import template as t
from ubslack.finish import finish
from ubslack.lef import SITE_LEF, LefError, cell_lef, rects

PORTS = ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']


@pytest.fixture(scope='module')
def finished(tmp_path_factory):
    folder = tmp_path_factory.mktemp('lef')
    source = write_generated(folder / 'generated.gds')
    finish(source, 'tiny_cell', ['A', 'Y'], folder / 'tiny_cell.gds')
    return folder / 'tiny_cell.gds'


def pins(text):
    return {name: body for name, body in re.findall(r'^  PIN (\S+)\n(.*?)^  END \1$', text, re.M | re.S)}


def obstruction(text):
    return re.search(r'^  OBS\n(.*?)^  END$', text, re.M | re.S).group(1)


def rectangles(body, layer=None):
    if layer is not None:
        found = re.search(rf'LAYER {layer} ;\n((?:\s+(?:RECT|POLYGON) [^\n]*\n)*)', body)
        body = found.group(1) if found else ''
    return {tuple(float(value) for value in match) for match in re.findall(r'RECT (\S+) (\S+) (\S+) (\S+) ;', body)}


def test_pins_follow_the_port_order(finished):
    for order in (PORTS, list(reversed(PORTS))):
        text = cell_lef(finished, 'tiny_cell', order, ['Y'])
        assert re.findall(r'^  PIN (\S+)$', text, re.M) == order


def test_macro_size(finished):
    text = cell_lef(finished, 'tiny_cell', PORTS, ['Y'])
    assert '  SIZE 1.380 BY 2.720 ;' in text
    assert text.startswith('VERSION 5.7 ;') and text.endswith('END tiny_cell\n\nEND LIBRARY\n')


@pytest.mark.parametrize('outputs, directions', [
    (['Y'], {'A': 'INPUT', 'Y': 'OUTPUT'}),
    (['A'], {'A': 'OUTPUT', 'Y': 'INPUT'}),
])
def test_signal_directions(finished, outputs, directions):
    found = pins(cell_lef(finished, 'tiny_cell', PORTS, outputs))
    for name, direction in directions.items():
        assert f'DIRECTION {direction} ;' in found[name]
        assert 'USE SIGNAL ;' in found[name]
        assert 'LAYER li1 ;' in found[name]


def test_supply_rails(finished):
    found = pins(cell_lef(finished, 'tiny_cell', PORTS, ['Y']))
    for name, use, rail, li1 in (('VGND', 'GROUND', (0.0, -0.24, 1.38, 0.24), (0.0, -0.085, 1.38, 0.085)),
                                 ('VPWR', 'POWER', (0.0, 2.48, 1.38, 2.96), (0.0, 2.635, 1.38, 2.805))):
        body = found[name]
        assert f'USE {use} ;' in body and 'SHAPE ABUTMENT ;' in body
        assert rectangles(body, 'met1') == {rail}
        assert rectangles(body, 'li1') == {li1}
        vias = {(x, y - 0.085, x + 0.17, y + 0.085) for x in (0.145, 0.605, 1.065) for y in [rail[1] + 0.24]}
        assert rectangles(body, 'mcon') == {tuple(round(value, 3) for value in via) for via in vias}
    assert 'LAYER pwell ;' in found['VNB'] and 'LAYER nwell ;' in found['VPB']


def test_signal_li1_is_not_an_obstruction(finished):
    text = cell_lef(finished, 'tiny_cell', PORTS, ['Y'])
    found = pins(text)
    assert rectangles(found['A']) == {(0.605, 0.345, 0.775, 1.275)}
    assert 'POLYGON 1.000 0.345 ' in found['Y']
    blocked = obstruction(text)
    assert 'POLYGON' not in blocked and 'LAYER met1' not in blocked
    assert rectangles(blocked) == {(0.145, 1.42, 0.315, 1.75)}


@pytest.fixture(scope='module')
def strapped(tmp_path_factory):
    # A's strip carries an mcon and met1 strap; another net's met1 runs above the poly licon
    folder = tmp_path_factory.mktemp('strapped')
    extra = [('mcon', (375, 1105, 545, 1275)), ('met1', (345, 1075, 575, 1700)),
             ('mcon', (-85, 1500, 85, 1670)), ('met1', (-115, 1470, 115, 2000))]
    source = write_generated(folder / 'generated.gds', extra=extra)
    finish(source, 'tiny_cell', ['A', 'Y'], folder / 'tiny_cell.gds')
    return folder / 'tiny_cell.gds'


def test_own_met1_is_part_of_the_pin(strapped):
    text = cell_lef(strapped, 'tiny_cell', PORTS, ['Y'])
    found = pins(text)
    assert re.search(r'LAYER met1 ;\n\s+RECT 0.575 1.075 0.805 1.700 ;', found['A'])
    assert 'LAYER met1' not in found['Y']
    blocked = obstruction(text)
    assert re.search(r'LAYER met1 ;\n\s+RECT 0.115 1.470 0.345 2.000 ;', blocked)
    assert '0.575 1.075' not in blocked


def test_pin_without_label(finished):
    with pytest.raises(LefError, match='pin B has no label'):
        cell_lef(finished, 'tiny_cell', PORTS + ['B'], ['Y'])


def test_label_without_pin_shape(finished, tmp_path):
    layout = db.Layout()
    layout.read(str(finished))
    cell = layout.cell('tiny_cell')
    cell.shapes(layout.layer(*t.LAYERS['li1_pin'])).clear()
    path = tmp_path / 'tiny_cell.gds'
    layout.write(str(path))
    with pytest.raises(LefError, match='pin A has no li1 pin shape under its label'):
        cell_lef(path, 'tiny_cell', PORTS, ['Y'])


def test_missing_cell_and_boundary(finished, tmp_path):
    with pytest.raises(LefError, match='has no cell other_cell'):
        cell_lef(finished, 'other_cell', PORTS, ['Y'])
    layout = db.Layout()
    layout.read(str(finished))
    layout.cell('tiny_cell').shapes(layout.layer(*t.LAYERS['pr_boundary'])).clear()
    path = tmp_path / 'tiny_cell.gds'
    layout.write(str(path))
    with pytest.raises(LefError, match='has no prBoundary'):
        cell_lef(path, 'tiny_cell', PORTS, ['Y'])


def test_double_height_site():
    site = re.search(r'^SITE (\S+)\n(.*?)^END \1$', SITE_LEF, re.M | re.S)
    assert site.group(1) == 'ubslack_double'
    assert '  SIZE 0.460 BY 5.440 ;' in site.group(2)
    assert '  SYMMETRY X Y ;' in site.group(2)
    assert '  CLASS CORE ;' in site.group(2)


def test_shape_with_a_hole_is_written_in_pieces():
    ring = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(300, 300, 700, 700))
    lines = rects(ring)
    assert all('RECT' in line for line in lines)
    written = db.Region()
    for line in lines:
        x0, y0, x1, y1 = (round(float(value) * 1000) for value in line.split()[1:5])
        written.insert(db.Box(x0, y0, x1, y1))
    assert (written ^ ring).is_empty()


# double height

DOUBLE = 2 * t.ROW_HEIGHT


def stitched(finished, path, keep_top_vgnd=True):
    # the finished cell below and its mirror image above, sharing the VPWR rail at one row height
    layout = db.Layout()
    layout.read(str(finished))
    half = layout.cell('tiny_cell')
    cell = layout.create_cell('tiny_double')
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M0, 0, DOUBLE)))
    cell.flatten(True)
    if not keep_top_vgnd:
        met1 = cell.shapes(layout.layer(*t.LAYERS['met1']))
        kept = db.Region(met1) - db.Region(db.Box(0, DOUBLE - t.MET1_RAIL_HALF, 1380, DOUBLE + t.MET1_RAIL_HALF))
        met1.clear()
        met1.insert(kept)
    layout.write(str(path))
    return path


@pytest.fixture(scope='module')
def double(finished, tmp_path_factory):
    path = stitched(finished, tmp_path_factory.mktemp('double') / 'tiny_double.gds')
    return cell_lef(path, 'tiny_double', PORTS, ['Y'])


def mirrored(box):
    return tuple(round(value, 3) for value in (box[0], DOUBLE / 1000 - box[3], box[2], DOUBLE / 1000 - box[1]))


def ports(body):
    return re.findall(r'^    PORT\n(.*?)^    END$', body, re.M | re.S)


def test_double_height_site_and_size(double):
    assert '  SIZE 1.380 BY 5.440 ;' in double
    assert '  SITE ubslack_double ;' in double
    assert '  SYMMETRY X Y ;' in double
    assert 'SITE unithd' not in double


def test_double_height_rails(double):
    found = pins(double)
    bottom, top = ports(found['VGND'])
    assert rectangles(bottom, 'met1') == {(0.0, -0.24, 1.38, 0.24)}
    assert rectangles(top, 'met1') == {(0.0, 5.2, 1.38, 5.68)}
    assert rectangles(top, 'mcon') == {mirrored(via) for via in rectangles(bottom, 'mcon')}
    middle, = ports(found['VPWR'])
    assert rectangles(middle, 'met1') == {(0.0, 2.48, 1.38, 2.96)}
    assert 'SHAPE ABUTMENT ;' in found['VGND'] and 'SHAPE ABUTMENT ;' in found['VPWR']


def test_double_height_wells(double):
    found = pins(double)
    # the template's nwell band and its mirror image about the middle rail make one band
    lower = t.NWELL[0] / 1000
    upper = (DOUBLE - t.NWELL[0]) / 1000
    overhang = t.NWELL_OVERHANG / 1000
    assert (lower, upper) == (1.305, 4.135)
    assert rectangles(found['VPB'], 'nwell') == {(-overhang, lower, round(1.38 + overhang, 3), upper)}
    strip = t.LI1_RAIL_HALF / 1000
    assert rectangles(found['VNB'], 'pwell') == {(0.0, -strip, 1.38, strip),
                                                  (0.0, 5.44 - strip, 1.38, 5.44 + strip)}


def test_double_height_obstructions_hold_no_rail(double):
    blocked = obstruction(double)
    assert 'LAYER met1' not in blocked
    for y in (0.0, 2.72, 5.44):
        assert not any(box[1] <= y - 0.085 and box[3] >= y + 0.085 for box in rectangles(blocked))
    assert rectangles(blocked) == {(0.145, 1.42, 0.315, 1.75), mirrored((0.145, 1.42, 0.315, 1.75))}


def test_double_height_keeps_both_labels(double):
    found = pins(double)
    lower, upper = sorted(ports(found['A']), key=lambda port: min(box[1] for box in rectangles(port)))
    assert rectangles(lower) == {(0.605, 0.345, 0.775, 1.275)}
    assert rectangles(upper) == {mirrored((0.605, 0.345, 0.775, 1.275))}
    assert len(ports(found['Y'])) == 2


def test_height_of_no_site(finished, tmp_path):
    layout = db.Layout()
    layout.read(str(finished))
    cell = layout.cell('tiny_cell')
    boundary = cell.shapes(layout.layer(*t.LAYERS['pr_boundary']))
    boundary.clear()
    boundary.insert(db.Box(0, 0, 1380, 4080))
    path = tmp_path / 'tiny_cell.gds'
    layout.write(str(path))
    with pytest.raises(LefError, match=r'cell height 4.080 um is neither one hd row \(2.720 um\) nor two \(5.440 um\)'):
        cell_lef(path, 'tiny_cell', PORTS, ['Y'])


def test_double_height_without_top_rail(finished, tmp_path):
    path = stitched(finished, tmp_path / 'tiny_double.gds', keep_top_vgnd=False)
    with pytest.raises(LefError, match='no met1 rail for VGND at y = 5.440 um'):
        cell_lef(path, 'tiny_double', PORTS, ['Y'])


def test_double_height_rail_with_the_wrong_label(finished, tmp_path):
    path = stitched(finished, tmp_path / 'tiny_double.gds')
    layout = db.Layout()
    layout.read(str(path))
    texts = layout.cell('tiny_double').shapes(layout.layer(*t.LAYERS['met1_label']))
    for shape in list(texts.each()):
        if shape.text.string == 'VGND' and shape.text.y == DOUBLE:
            shape.text = db.Text('VPWR', shape.text.trans)
    layout.write(str(path))
    with pytest.raises(LefError, match='met1 rail at y = 5.440 um is labelled VPWR, not VGND'):
        cell_lef(path, 'tiny_double', PORTS, ['Y'])
