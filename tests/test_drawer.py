import copy
from pathlib import Path

import klayout.db as db
import pytest

from ubslack import template as t
from ubslack.drawer import RULES, DrawError, draw

CASES = Path(__file__).resolve().parent / 'cases'
ROOT = CASES.parents[1]
SCHEMATIC = CASES / 'drawer_cells.spice'

CHAIN = {
    'step': 0.23,
    'columns': [
        {'node': 'Y1', 'lane': True},
        {'gate': 'A', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
        {'gate': 'Y1', 'contact': {'row': 'top'}},
        {'node': 'Y'},
    ],
}

PAIR = {
    'columns': [
        {'node': ['VGND', 'VPWR']},
        {'gate': 'A', 'contact': {'row': 'top'}},
        {'node': 'Y'},
        {'break': True},
        {'node': 'Z'},
        {'gate': 'B', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
    ],
}


def positions(drawing):
    return {slot.name: slot.x for slot in drawing.slots}


def diffusion(drawing, row):
    y = 400 if row == 'n' else 2300
    region = db.Region()
    for shape in drawing.shapes:
        if shape.layer == 'diff' and shape.y0 <= y <= shape.y1:
            region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return region.merged()


# breaks

def test_break_at_difftap3():
    drawing = draw('drawer_pair', PAIR, SCHEMATIC)
    x = positions(drawing)
    assert x['node 2'] - x['node 1'] == 2 * (RULES.licon // 2 + RULES.break_enclosure) + RULES.diff_space == 520
    for row in ('n', 'p'):
        pieces = sorted((p.bbox() for p in diffusion(drawing, row).each()), key=lambda b: b.left)
        assert len(pieces) == 2
        assert pieces[1].left - pieces[0].right == t.KIT['difftap.3']


def test_break_stated_at_the_rule():
    source = copy.deepcopy(PAIR)
    source['columns'][3] = {'break': True, 'step': 0.52}
    assert positions(draw('drawer_pair', source, SCHEMATIC))['node 2'] == 520 + positions(draw('drawer_pair', PAIR, SCHEMATIC))['node 1']


def test_break_under_the_rule_fails():
    source = copy.deepcopy(PAIR)
    source['columns'][3] = {'break': True, 'step': 0.515}
    with pytest.raises(DrawError, match=r'0\.515 um .* needs 0\.520 um for difftap\.3'):
        draw('drawer_pair', source, SCHEMATIC)


# column steps

def test_step_beside_a_lane_that_passes_a_poly_contact():
    x = positions(draw('drawer_chain', CHAIN, SCHEMATIC))
    assert x['gate 1'] - x['lane 0'] == RULES.licon + RULES.li_space == 340
    assert x['node 1'] - x['gate 1'] == 230


def test_step_where_no_li1_passes():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1'}
    x = positions(draw('drawer_chain', source, SCHEMATIC))
    assert x['gate 1'] - x['node 0'] == 230
    assert x['node 1'] - x['gate 1'] == 230


def test_minimum_step_is_licon11():
    source = copy.deepcopy(CHAIN)
    del source['step']
    source['columns'][0] = {'node': 'Y1'}
    x = positions(draw('drawer_chain', source, SCHEMATIC))
    assert x['gate 1'] - x['node 0'] == 150 // 2 + RULES.licon_gate + RULES.licon // 2 == 215


# device widths

def test_wider_pfet_moves_only_its_own_coordinates(tmp_path):
    wider = tmp_path / 'drawer_cells.spice'
    wider.write_text(SCHEMATIC.read_text().replace('XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42',
                                                   'XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63'))
    before = draw('drawer_chain', CHAIN, SCHEMATIC)
    after = draw('drawer_chain', CHAIN, wider)
    assert positions(before) == positions(after)
    assert after.poly_rows['top'] == before.poly_rows['top'] - 210
    assert after.poly_rows['bottom'] == before.poly_rows['bottom']
    assert after.contact_y == before.contact_y
    assert (diffusion(before, 'n') ^ diffusion(after, 'n')).is_empty()
    changed = diffusion(before, 'p') ^ diffusion(after, 'p')
    assert changed.bbox().bottom == before.strip_y['p'][0] - 210
    assert changed.bbox().top == before.strip_y['p'][0]


# the source against the schematic

def test_unknown_net_fails():
    source = copy.deepcopy(CHAIN)
    source['columns'][1] = {'gate': 'CLK', 'contact': {'row': 'top'}}
    with pytest.raises(DrawError, match='net CLK, which the schematic of drawer_chain lacks'):
        draw('drawer_chain', source, SCHEMATIC)


def test_device_the_schematic_lacks_fails():
    source = copy.deepcopy(CHAIN)
    source['columns'][4] = {'node': ['Y', 'VPWR']}
    with pytest.raises(DrawError, match='gate 2 asks for a pfet with gate Y1 between VPWR and VPWR'):
        draw('drawer_chain', source, SCHEMATIC)


def test_undrawn_device_fails():
    source = copy.deepcopy(CHAIN)
    source['columns'] = source['columns'][:3]
    with pytest.raises(DrawError, match='MN2, MP2 not drawn'):
        draw('drawer_chain', source, SCHEMATIC)


@pytest.mark.parametrize('cell, schematic, message', [
    ('drawer_chain', CASES / 'absent.spice', 'is missing'),
    ('drawer_none', SCHEMATIC, 'no complete subcircuit'),
])
def test_unreadable_schematic_fails(cell, schematic, message):
    with pytest.raises(DrawError, match=message):
        draw(cell, CHAIN, schematic)


def test_absent_source_fails(tmp_path):
    with pytest.raises(DrawError, match='is missing'):
        draw('drawer_chain', tmp_path / 'drawer_chain.layout', SCHEMATIC)


# the library's drawn cell

def test_dutytrim_source_fits_seven_sites(tmp_path):
    drawing = draw('ub_dutytrim_1', ROOT / 'cells' / 'ub_dutytrim_1.layout', ROOT / 'cells' / 'ub_dutytrim_1.spice')
    assert drawing.width == 7 * t.SITE_WIDTH
    drawing.write(tmp_path / 'ub_dutytrim_1.gds')
    layout = db.Layout()
    layout.read(str(tmp_path / 'ub_dutytrim_1.gds'))
    labels = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(*t.LAYERS['li1_label'])).each()}
    assert labels == {'CK', 'CKD', 'LOW', 'Y'}


# split gates

def test_transmission_gate_has_two_poly_pieces():
    source = {'columns': [
        {'node': 'A'},
        {'gate': ['S', 'SB'], 'contacts': {'n': {'row': 'bottom'}, 'p': {'row': 'top'}}},
        {'node': 'Y'},
    ]}
    drawing = draw('drawer_pass', source, SCHEMATIC)
    gate = drawing.gate_slot[1].x
    poly = db.Region()
    for shape in drawing.shapes:
        if shape.layer == 'poly' and shape.x0 <= gate <= shape.x1:
            poly.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    pieces = sorted((p.bbox() for p in poly.merged().each()), key=lambda b: b.bottom)
    assert len(pieces) == 2
    assert pieces[1].bottom - pieces[0].top >= RULES.poly_space
