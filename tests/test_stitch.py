import re
from pathlib import Path

import klayout.db as db
import pytest

from test_lef import pins, ports, rectangles
from ubslack import drawer
from ubslack import template as t
from ubslack.finish import finish
from ubslack.gds import cell_conductors, labels, net_metal, open_cell, region
from ubslack.lef import cell_lef
from ubslack.netlist import read_subckt
from ubslack.stitch import StitchError, stitch

ROOT = Path(__file__).resolve().parent.parent
ROW = t.ROW_HEIGHT
DOUBLE = 2 * ROW
LOWER_WIDTH = 2300
UPPER_WIDTH = 1840
SUPPLY_PORTS = ['VGND', 'VNB', 'VPB', 'VPWR']


def write_half(folder, name, width, strips, extra=()):
    # a drawn half of li1 strips, each a labelled net from 0.425 um to li.3 below the VPWR rail
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def layer(kind):
        return layout.layer(*t.LAYERS[kind])

    cell.shapes(layer('pr_boundary')).insert(db.Box(0, 0, width, ROW))
    nets = []
    for net, x, *top in strips:
        cell.shapes(layer('li1')).insert(db.Box(x - 85, 425, x + 85, top[0] if top else 2465))
        cell.shapes(layer('li1_label')).insert(db.Text(net, x, 1190))
        nets.append(net)
    for net, box, (x, y) in extra:
        cell.shapes(layer('li1')).insert(db.Box(*box))
        cell.shapes(layer('li1_label')).insert(db.Text(net, x, y))
        nets.append(net)
    drawn = folder / f'{name}.drawn.gds'
    layout.write(str(drawn))
    finished = folder / f'{name}.gds'
    finish(drawn, name, nets, finished, placed=True)
    return finished, name


@pytest.fixture(scope='module')
def halves(tmp_path_factory):
    folder = tmp_path_factory.mktemp('halves')
    lower = write_half(folder, 'flop_half', LOWER_WIDTH, [('A', 690), ('B', 1610), ('Q', 230)])
    upper = write_half(folder, 'detector_half', UPPER_WIDTH, [('A', 690), ('B', 1610), ('E', 230)])
    return lower, upper


CROSSINGS = [('A', 690), ('B', 1610)]
PORTS = ['A', 'E', 'Q']


@pytest.fixture(scope='module')
def joined(halves, tmp_path_factory):
    path = tmp_path_factory.mktemp('joined') / 'double_cell.gds'
    result = stitch('double_cell', *halves, path, crossings=CROSSINGS, ports=PORTS)
    return path, result


def shapes_of(path, cell_name='double_cell'):
    layout, cell, boundary = open_cell(path, cell_name)

    def take(name):
        return region(cell, layout, name).merged()

    return layout, cell, boundary, take


def covers(shapes, box):
    return (db.Region(db.Box(*box)) - shapes).is_empty()


def joined_at(layers, first, second):
    seed = db.Region(db.Box(first[0] - 1, first[1] - 1, first[0] + 1, first[1] + 1))
    net = net_metal(seed, layers)
    return not net['li1'].interacting(db.Region(db.Box(second[0] - 1, second[1] - 1,
                                                       second[0] + 1, second[1] + 1))).is_empty()


# size and site

def test_size_and_site(joined):
    path, result = joined
    layout, cell, boundary, take = shapes_of(path)
    assert (result['width'], result['height']) == (LOWER_WIDTH, DOUBLE)
    assert boundary == db.Box(0, 0, LOWER_WIDTH, DOUBLE)
    assert take('areaid_sc').bbox() == boundary
    assert [c.name for c in layout.each_cell()] == ['double_cell']
    text = cell_lef(path, 'double_cell', PORTS + SUPPLY_PORTS, ['Q'])
    assert '  SIZE 2.300 BY 5.440 ;' in text
    assert '  SITE ubslack_double ;' in text


def test_upper_half_is_mirrored(joined, halves):
    path, _ = joined
    _, cell, _, take = shapes_of(path)
    li1 = take('li1')
    assert covers(li1, (145, DOUBLE - 2465, 315, DOUBLE - 425))
    assert (li1 & db.Region(db.Box(145, 425, 315, 2465)) - db.Region(db.Box(145, 425, 315, 2465))).is_empty()
    upper_path, upper_name = halves[1]
    layout, upper, _ = open_cell(upper_path, upper_name)
    (_, x, y), = [label for label in labels(upper, layout, 'li1_label') if label[0] == 'E']
    layout, cell, _, _ = shapes_of(path)
    assert ('E', x, DOUBLE - y) in labels(cell, layout, 'li1_label')


def test_rails(joined):
    path, _ = joined
    layout, cell, _, take = shapes_of(path)
    met1 = take('met1')
    for y in (0, ROW, DOUBLE):
        assert covers(met1, (0, y - t.MET1_RAIL_HALF, LOWER_WIDTH, y + t.MET1_RAIL_HALF))
    rail_labels = {(text, y) for text, x, y in labels(cell, layout, 'met1_label')}
    assert rail_labels == {('VGND', 0), ('VPWR', ROW), ('VGND', DOUBLE)}
    found = pins(cell_lef(path, 'double_cell', PORTS + SUPPLY_PORTS, ['Q']))
    bottom, top = ports(found['VGND'])
    assert rectangles(bottom, 'met1') == {(0.0, -0.24, 2.3, 0.24)}
    assert rectangles(top, 'met1') == {(0.0, 5.2, 2.3, 5.68)}
    middle, = ports(found['VPWR'])
    assert rectangles(middle, 'met1') == {(0.0, 2.48, 2.3, 2.96)}


def test_narrower_half_is_padded(joined):
    path, _ = joined
    _, _, _, take = shapes_of(path)
    width = LOWER_WIDTH
    assert covers(take('li1'), (0, DOUBLE - t.LI1_RAIL_HALF, width, DOUBLE + t.LI1_RAIL_HALF))
    assert covers(take('met1'), (0, DOUBLE - t.MET1_RAIL_HALF, width, DOUBLE + t.MET1_RAIL_HALF))
    assert covers(take('mcon'), (1985, DOUBLE - 85, 2155, DOUBLE + 85))
    assert covers(take('nwell'), (-t.NWELL_OVERHANG, t.NWELL[0], width + t.NWELL_OVERHANG, DOUBLE - t.NWELL[0]))
    assert covers(take('nsdm'), (0, DOUBLE - t.NSDM[1], width, DOUBLE - t.NSDM[0]))
    assert covers(take('psdm'), (0, DOUBLE - t.PSDM[1], width, DOUBLE - t.PSDM[0]))
    assert covers(take('hvtp'), (0, ROW, width, DOUBLE - t.HVTP[0]))
    padding = db.Region(db.Box(UPPER_WIDTH, ROW + t.LI1_RAIL_HALF, width, DOUBLE - t.LI1_RAIL_HALF))
    assert (take('li1') & padding).is_empty()


# crossings

def test_crossing_joins_the_net_of_both_halves(joined):
    path, _ = joined
    layout, cell, _, _ = shapes_of(path)
    layers = cell_conductors(cell, layout)
    assert joined_at(layers, (690, 510), (690, DOUBLE - 510))
    assert joined_at(layers, (1610, 510), (1610, DOUBLE - 510))
    assert not joined_at(layers, (690, 510), (1610, 510))
    assert not joined_at(layers, (690, 510), (230, ROW))
    found = pins(cell_lef(path, 'double_cell', PORTS + SUPPLY_PORTS, ['Q']))
    assert len(ports(found['A'])) == 1


def test_middle_rail_is_cut_and_still_tied(joined):
    path, _ = joined
    _, _, _, take = shapes_of(path)
    li1, mcon, met1 = take('li1'), take('mcon'), take('met1')
    band = db.Region(db.Box(0, ROW - t.LI1_RAIL_HALF, LOWER_WIDTH, ROW + t.LI1_RAIL_HALF))
    pieces = sorted((polygon.bbox() for polygon in ((li1 & band) - li1.interacting(
        db.Region(db.Box(600, ROW - 1, 780, ROW + 1))) - li1.interacting(
        db.Region(db.Box(1520, ROW - 1, 1700, ROW + 1)))).merged().each()), key=lambda b: b.left)
    assert [(b.left, b.right) for b in pieces] == [(0, 435), (945, 1355), (1865, LOWER_WIDTH)]
    rail = met1.interacting(db.Region(db.Box(0, ROW - 1, LOWER_WIDTH, ROW + 1)))
    for piece in pieces:
        assert not mcon.interacting(db.Region(piece)).interacting(rail).is_empty()
    for x in (690, 1610):
        assert (mcon & db.Region(db.Box(x - 85, ROW - 85, x + 85, ROW + 85))).is_empty()
    assert li1.space_check(t.KIT['li.3']).is_empty()
    assert li1.width_check(t.KIT['li.1']).is_empty()


def test_internal_net_has_no_pin(joined):
    path, _ = joined
    layout, cell, _, take = shapes_of(path)
    assert {text for text, x, y in labels(cell, layout, 'li1_label')} == set(PORTS)
    assert take('li1_pin').interacting(db.Region(db.Box(1600, 0, 1620, DOUBLE))).is_empty()


def test_half_with_a_single_pin_keeps_it(tmp_path):
    lower = write_half(tmp_path, 'one_pin_lower', LOWER_WIDTH, [], [('Q', (145, 425, 315, 595), (230, 510))])
    upper = write_half(tmp_path, 'one_pin_upper', UPPER_WIDTH, [], [('E', (145, 425, 315, 595), (230, 510))])
    path = tmp_path / 'one_pin.gds'
    stitch('one_pin', lower, upper, path, crossings=[], ports=['E', 'Q'])
    _, _, _, take = shapes_of(path, 'one_pin')
    for y0, y1 in ((0, ROW), (ROW, DOUBLE)):
        assert not (take('li1_pin') & db.Region(db.Box(0, y0, LOWER_WIDTH, y1))).is_empty()


def test_crossings_found_from_the_labels(halves, tmp_path):
    result = stitch('double_cell', *halves, tmp_path / 'double_cell.gds', ports=PORTS)
    assert result['crossings'] == CROSSINGS


def test_existing_cell_as_both_halves(tmp_path):
    drawn = tmp_path / 'ub_dutytrim_1.drawn.gds'
    drawer.draw('ub_dutytrim_1', ROOT / 'cells' / 'ub_dutytrim_1.layout',
                ROOT / 'cells' / 'ub_dutytrim_1.spice').write(drawn)
    ports_of_cell, _ = read_subckt(ROOT / 'cells' / 'ub_dutytrim_1.spice', 'ub_dutytrim_1')
    signals = [p for p in ports_of_cell if p not in SUPPLY_PORTS]
    finished = tmp_path / 'ub_dutytrim_1.gds'
    finish(drawn, 'ub_dutytrim_1', signals, finished, placed=True)
    half = (finished, 'ub_dutytrim_1')

    path = tmp_path / 'trim_double.gds'
    stitch('trim_double', half, half, path, crossings=[], ports=[])
    _, _, boundary, take = shapes_of(path, 'trim_double')
    assert boundary == db.Box(0, 0, 3220, DOUBLE)
    layout, cell, _ = open_cell(finished, 'ub_dutytrim_1')
    for name in ('diff', 'poly', 'licon1', 'npc'):
        single = region(cell, layout, name).merged()
        assert (take(name) ^ (single + single.transformed(db.Trans(db.Trans.M0, 0, DOUBLE)))).is_empty()
    text = cell_lef(path, 'trim_double', SUPPLY_PORTS, [])
    assert '  SIZE 3.220 BY 5.440 ;' in text

    with pytest.raises(StitchError, match='no crossing of CK fits the rules on any li1 track'):
        stitch('trim_double', half, half, tmp_path / 'crossed.gds')


# failures

def test_half_of_another_height(joined, halves, tmp_path):
    path, _ = joined
    with pytest.raises(StitchError, match=r'upper half double_cell is 5.440 um high, not one hd row \(2.720 um\)'):
        stitch('other', halves[0], (path, 'double_cell'), tmp_path / 'other.gds')


@pytest.mark.parametrize('crossings, message', [
    ([('A', 230), ('B', 1610)], 'the crossing of A at x = 0.230 um comes within li.3 of the left cell edge'),
    ([('A', 690), ('B', 2070)], 'the crossing of B at x = 2.070 um comes within li.3 of the right cell edge'),
    ([('A', 690), ('B', 1150)], 'the crossing of A at x = 0.690 um and the crossing of B at x = 1.150 um '
                                'are too close for li.3'),
    ([('A', 690), ('B', 1380)], 'the middle li1 rail between the crossing of A at x = 0.690 um and the crossing '
                                'of B at x = 1.380 um keeps no mcon to the met1 rail'),
])
def test_crossing_that_the_rules_cannot_fit(halves, tmp_path, crossings, message):
    with pytest.raises(StitchError, match=re.escape(message)):
        stitch('double_cell', *halves, tmp_path / 'double_cell.gds', crossings=crossings, ports=PORTS)


def test_crossing_named_in_one_half_only(halves, tmp_path):
    with pytest.raises(StitchError, match='crossing Q: only the lower half has a label Q'):
        stitch('double_cell', *halves, tmp_path / 'double_cell.gds', crossings=CROSSINGS + [('Q', 230)])


def test_shared_net_left_apart(halves, tmp_path):
    with pytest.raises(StitchError, match='B is labelled in both halves but no crossing joins it'):
        stitch('double_cell', *halves, tmp_path / 'double_cell.gds', crossings=CROSSINGS[:1])


def test_wire_near_another_net(tmp_path):
    # C sits between A's strip and the middle rail, 0.085 um to the side of A's column
    lower = write_half(tmp_path, 'flop_half', LOWER_WIDTH, [('A', 690, 1800)],
                       extra=[('C', (860, 2125, 1320, 2295), (1150, 2210))])
    upper = write_half(tmp_path, 'detector_half', UPPER_WIDTH, [('A', 690)])
    with pytest.raises(StitchError, match='the crossing of A at x = 0.690 um: its li1 wire comes within li.3 '
                                          'of another net'):
        stitch('double_cell', lower, upper, tmp_path / 'double_cell.gds', crossings=[('A', 690)])


def test_missing_input(halves, tmp_path):
    with pytest.raises(StitchError, match='upper half: .* has no cell no_such_half'):
        stitch('double_cell', halves[0], (halves[1][0], 'no_such_half'), tmp_path / 'double_cell.gds')
    with pytest.raises(StitchError, match='lower half: .*absent.gds: no such GDS file'):
        stitch('double_cell', (tmp_path / 'absent.gds', 'flop_half'), halves[1], tmp_path / 'double_cell.gds')
