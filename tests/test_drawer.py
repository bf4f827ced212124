import copy
from pathlib import Path

import klayout.db as db
import pytest

from ubslack import template as t
from ubslack.drawer import CROSSING_TOP, NDIFF_EDGE, RULES, Drawer, DrawError, draw, load, track_y

CASES = Path(__file__).resolve().parent / 'cases'
ROOT = CASES.parents[1]
SCHEMATIC = CASES / 'drawer_cells.spice'
TMS = ROOT / 'cells' / 'ub_tms_1.spice'
STACK = CASES / 'drawer_stack.spice'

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


LONE = {
    'columns': [
        {'node': ['VGND', 'VPWR']},
        {'gate': 'A', 'contact': {'row': 'top'}},
        {'node': 'Y'},
        {'gate': 'C', 'row': 'n', 'contact': {'row': 'bottom'}},
        {'node': 'W'},
        {'gate': 'B', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
    ],
}


def stack():
    return draw('drawer_stack', CASES / 'drawer_stack.layout', STACK)


def stack_source():
    return load(CASES / 'drawer_stack.layout')


def positions(drawing):
    return {slot.name: slot.x for slot in drawing.slots}


def diffusion(drawing, row):
    y = 400 if row == 'n' else 2300
    region = db.Region()
    for shape in drawing.shapes:
        if shape.layer == 'diff' and shape.y0 <= y <= shape.y1:
            region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return region.merged()


def pieces(region):
    return sorted((p.bbox() for p in region.each()), key=lambda b: b.left)


def column_poly(drawing, x):
    poly = db.Region()
    for shape in drawing.shapes:
        if shape.layer == 'poly' and shape.x0 <= x <= shape.x1:
            poly.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return poly.merged()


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


# lanes on the left

def test_lane_on_the_left_stands_in_the_break():
    source = copy.deepcopy(PAIR)
    source['columns'][4] = {'node': 'Z', 'lane': 'left'}
    x = positions(draw('drawer_pair', source, SCHEMATIC))
    assert x['lane 2'] - x['node 1'] == RULES.licon + RULES.li_space
    assert x['node 2'] - x['node 1'] == 520
    assert x['gate 2'] - x['node 2'] == 215


def test_lane_on_the_right_holds_its_gate_off():
    source = copy.deepcopy(PAIR)
    source['columns'][4] = {'node': 'Z', 'lane': True}
    x = positions(draw('drawer_pair', source, SCHEMATIC))
    assert x['gate 2'] - x['lane 2'] == RULES.licon + RULES.li_space


def test_unknown_lane_fails():
    source = copy.deepcopy(PAIR)
    source['columns'][4] = {'node': 'Z', 'lane': 'right'}
    with pytest.raises(DrawError, match='node 2: lane is true, false or "left", not \'right\''):
        draw('drawer_pair', source, SCHEMATIC)


def test_lane_of_a_one_row_node_carries_its_crossing_to_a_track():
    source = copy.deepcopy(LONE)
    source['columns'][4] = {'node': 'W', 'row': 'n', 'lane': True}
    source['columns'][5:] = []
    source['crossing'] = [{'net': 'W', 'at': 'lane 2'}]
    drawing = Drawer('drawer_lone', source, SCHEMATIC, partial=True).run()
    x = positions(drawing)
    assert x['node 2'] - x['gate 2'] == 215
    assert x['lane 2'] >= x['node 2'] and (x['lane 2'] - t.TRACK_X0) % t.SITE_WIDTH == 0
    lane = next(s for s in drawing.shapes if s.layer == 'li1' and s.net == 'W' and s.x0 < x['lane 2'] < s.x1
                and s.y1 > 2000)
    assert (lane.y0, lane.y1) == (drawing.pad_y['n'][0], CROSSING_TOP)


def test_li1_wire_from_a_node_contact():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1'}
    source['columns'][1] = {'gate': 'A', 'contact': {'row': 'bottom'}}
    source['wire'] = [{'net': 'Y1', 'track': 5, 'between': ['node 0 p', 'gate 2']}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    x = positions(drawing)
    y = t.TRACK_Y0 + 5 * t.TRACK_PITCH_Y
    wire = [s for s in drawing.shapes if s.layer == 'li1' and s.net == 'Y1' and s.y0 < y < s.y1]
    assert min(s.x0 for s in wire) <= x['node 0'] and max(s.x1 for s in wire) >= x['gate 2']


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

def widened(tmp_path, device):
    # the test schematic with one 0.42 um pfet widened to 0.63 um
    line = f'{device} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w='
    wider = tmp_path / 'drawer_cells.spice'
    wider.write_text(SCHEMATIC.read_text().replace(line + '0.42', line + '0.63'))
    return wider


def test_wider_pfet_moves_only_its_own_coordinates(tmp_path):
    wider = widened(tmp_path, 'XMP1 Y1 A')
    before = draw('drawer_chain', CHAIN, SCHEMATIC)
    after = draw('drawer_chain', CHAIN, wider)
    assert positions(before) == positions(after)
    for k in (1, 2):
        assert after.poly_rows[k]['top'] == before.poly_rows[k]['top'] - 210
        assert after.poly_rows[k]['bottom'] == before.poly_rows[k]['bottom']
    assert after.contact_y == before.contact_y
    assert (diffusion(before, 'n') ^ diffusion(after, 'n')).is_empty()
    changed = diffusion(before, 'p') ^ diffusion(after, 'p')
    assert changed.bbox().bottom == before.strip_y['p'][0] - 210
    assert changed.bbox().top == before.strip_y['p'][0]



def test_wider_node_keeps_poly4_from_the_narrower_gate(tmp_path):
    wider = tmp_path / 'drawer_cells.spice'
    wider.write_text(SCHEMATIC.read_text().replace('XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42',
                                                   'XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63'))
    drawing = draw('drawer_chain', CHAIN, wider)
    x = positions(drawing)
    below_narrow = db.Region(db.Box(x['gate 1'], 0, x['node 2'], drawing.pdiff_edge - 420))
    gate = column_poly(drawing, x['gate 2'])
    assert not (diffusion(drawing, 'p') & below_narrow).is_empty()
    assert (diffusion(drawing, 'p') & below_narrow).separation_check(gate, t.KIT['poly.4']).is_empty()


def test_width_step_holds_the_gates_apart(tmp_path):
    wider = tmp_path / 'drawer_cells.spice'
    wider.write_text(SCHEMATIC.read_text().replace('XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42',
                                                   'XMP1 Y1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63'))
    source = copy.deepcopy(CHAIN)
    del source['step']
    source['columns'][3] = {'gate': 'Y1', 'contact': {'row': 'bottom'}}
    even = positions(draw('drawer_chain', source, SCHEMATIC))
    stepped = positions(draw('drawer_chain', source, wider))
    assert even['gate 2'] - even['gate 1'] == 430
    assert stepped['gate 2'] - stepped['gate 1'] == 150 + t.KIT['poly.4'] + RULES.diff_overhang == 475


def test_contact_rows_ignore_devices_across_a_break(tmp_path):
    wider = widened(tmp_path, 'XMP2 Z B')
    before = draw('drawer_pair', PAIR, SCHEMATIC)
    after = draw('drawer_pair', PAIR, wider)
    assert after.poly_rows[1] == before.poly_rows[1]
    assert after.poly_rows[2]['top'] == before.poly_rows[2]['top'] - 210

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


# one-row columns

def test_nfet_alone_keeps_its_poly_off_the_p_diffusion():
    drawing = stack()
    gate = drawing.gate_slot[3].x
    poly = column_poly(drawing, gate)
    assert poly.bbox().bottom == NDIFF_EDGE - RULES.gate_extension
    assert poly.bbox().top == drawing.poly_rows[3]['bottom'] + RULES.licon + RULES.poly_end
    assert (poly & diffusion(drawing, 'p')).is_empty()


def test_p_row_runs_on_under_an_nfet_alone():
    drawing = stack()
    gate = drawing.gate_slot[3].x
    run = [b for b in pieces(diffusion(drawing, 'p')) if b.left < gate < b.right]
    assert len(run) == 1
    assert run[0].left < drawing.node_slot[3].x and run[0].right > drawing.node_slot[4].x


def test_p_row_breaks_under_an_nfet_alone_at_difftap3():
    drawing = draw('drawer_lone', LONE, SCHEMATIC)
    x = positions(drawing)
    assert x['node 2'] - x['node 1'] == 2 * (RULES.licon // 2 + RULES.break_enclosure) + RULES.diff_space == 520
    assert x['gate 2'] - x['node 1'] == 215
    p = pieces(diffusion(drawing, 'p'))
    assert len(p) == 2 and p[1].left - p[0].right == t.KIT['difftap.3']
    assert len(pieces(diffusion(drawing, 'n'))) == 1


def test_p_row_break_under_an_nfet_alone_stated_at_the_rule():
    source = copy.deepcopy(LONE)
    source['columns'][4] = {'node': 'W', 'step': 0.305}
    assert positions(draw('drawer_lone', source, SCHEMATIC))['node 2'] == 710 + 520


def test_p_row_break_under_an_nfet_alone_under_the_rule_fails():
    source = copy.deepcopy(LONE)
    source['columns'][4] = {'node': 'W', 'step': 0.3}
    with pytest.raises(DrawError, match=r'node 2 is stated 0\.300 um .* needs 0\.305 um for difftap\.3'):
        draw('drawer_lone', source, SCHEMATIC)


def test_device_in_a_row_without_diffusion_fails():
    source = copy.deepcopy(LONE)
    source['columns'][4] = {'node': 'W', 'row': 'n'}
    with pytest.raises(DrawError, match='gate 3 has a device in the p row, where node 2 has no diffusion'):
        draw('drawer_lone', source, SCHEMATIC)


def test_diffusion_without_a_device_fails(tmp_path):
    schematic = tmp_path / 'drawer_cells.spice'
    schematic.write_text(SCHEMATIC.read_text().replace('XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\nXMN2 W', 'XMN2 W'))
    source = copy.deepcopy(LONE)
    source['columns'][1] = {'gate': 'A', 'row': 'n', 'contact': {'row': 'bottom'}}
    source['columns'][2] = {'node': ['Y', 'VPWR']}
    with pytest.raises(DrawError, match='node 0 lies on p diffusion that holds no device'):
        draw('drawer_lone', source, schematic)


def test_one_row_gate_with_split_nets_fails():
    source = copy.deepcopy(LONE)
    source['columns'][3] = {'gate': ['C', 'B'], 'row': 'n'}
    with pytest.raises(DrawError, match='gate 2 holds one device and takes one net'):
        draw('drawer_lone', source, SCHEMATIC)


# one-row breaks

def test_one_row_break_at_difftap3():
    drawing = stack()
    x = positions(drawing)
    assert x['node 2'] - x['node 1'] == 520
    assert len(pieces(diffusion(drawing, 'n'))) == 1
    p = pieces(diffusion(drawing, 'p'))
    assert len(p) == 2 and p[1].left - p[0].right == t.KIT['difftap.3']


def test_one_row_break_stated_at_the_rule():
    source = stack_source()
    source['columns'][3] = {'break': True, 'row': 'p', 'step': 0.52}
    drawing = draw('drawer_stack', source, STACK)
    assert positions(drawing) == positions(stack())


def test_one_row_break_under_the_rule_fails():
    source = stack_source()
    source['columns'][3] = {'break': True, 'row': 'p', 'step': 0.515}
    with pytest.raises(DrawError, match=r'0\.515 um .* needs 0\.520 um for difftap\.3'):
        draw('drawer_stack', source, STACK)


def test_one_row_break_where_the_other_row_changes_net_fails():
    source = stack_source()
    source['columns'][3] = {'break': True, 'row': 'n'}
    with pytest.raises(DrawError, match='the break before node 2 leaves the p row running on from VPWR to Z'):
        draw('drawer_stack', source, STACK)


# contacts shifted left

def test_contact_shifted_left_over_the_node_before():
    x = positions(stack())
    assert x['contact 2'] == x['node 2']
    assert x['gate 3'] - x['contact 2'] >= 2 * (RULES.licon // 2 + RULES.poly_side) + RULES.poly_space


def test_contact_shifted_left_keeps_poly2_from_the_gate_before():
    source = copy.deepcopy(CHAIN)
    del source['step']
    source['columns'][0] = {'node': 'Y1'}
    source['columns'][3] = {'gate': 'Y1', 'contact': {'row': 'bottom', 'shift': 'left'}}
    x = positions(draw('drawer_chain', source, SCHEMATIC))
    assert x['contact 2'] - x['gate 1'] == 150 // 2 + RULES.poly_space + RULES.licon // 2 + RULES.poly_side == 420
    assert x['gate 2'] - x['node 1'] == 215


def test_gate_stated_at_its_shifted_contact():
    source = copy.deepcopy(CHAIN)
    del source['step']
    source['columns'][0] = {'node': 'Y1'}
    source['columns'][3] = {'gate': 'Y1', 'step': 0.265, 'contact': {'row': 'top', 'shift': 'left'}}
    x = positions(draw('drawer_chain', source, SCHEMATIC))
    assert x['gate 2'] - x['node 1'] == 265
    assert x['contact 2'] == x['gate 2']


def test_gate_stated_left_of_its_shifted_contact_fails():
    source = copy.deepcopy(CHAIN)
    del source['step']
    source['columns'][0] = {'node': 'Y1'}
    source['columns'][3] = {'gate': 'Y1', 'step': 0.23, 'contact': {'row': 'top', 'shift': 'left'}}
    with pytest.raises(DrawError, match=r'gate 2 is stated 0\.230 um from node 1, but needs 0\.265 um for its contact shifted left'):
        draw('drawer_chain', source, SCHEMATIC)


def test_unknown_shift_fails():
    source = copy.deepcopy(CHAIN)
    source['columns'][3] = {'gate': 'Y1', 'contact': {'row': 'top', 'shift': 'up'}}
    with pytest.raises(DrawError, match='gate 2: shift is "left" or "right", not \'up\''):
        draw('drawer_chain', source, SCHEMATIC)


# halves of a double-height cell

FIRST_INVERTER = {
    'columns': [
        {'node': 'Y1', 'lane': True},
        {'gate': 'A', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
    ],
    'crossing': [{'net': 'Y1', 'at': 'lane 0'}],
}


def half(source, **options):
    return Drawer('drawer_chain', source, SCHEMATIC, **options).run()


def test_half_leaves_the_other_devices_unused():
    drawing = half(FIRST_INVERTER, partial=True)
    assert sorted(drawing.unused) == ['MN2', 'MP2']


def test_half_restricted_to_named_devices_fails_on_another():
    with pytest.raises(DrawError, match='gate 1 asks for an nfet with gate A'):
        half(FIRST_INVERTER, devices=['MN2', 'MP2'])


def test_half_naming_a_device_the_schematic_lacks_fails():
    with pytest.raises(DrawError, match='the schematic of drawer_chain lacks MNONE'):
        half(FIRST_INVERTER, devices=['MN1', 'MP1', 'MNONE'])


def test_crossing_stands_on_a_track_and_rises_to_the_top():
    drawing = half(FIRST_INVERTER, partial=True)
    x = drawing.crossings['Y1']
    assert (x - 230) % 460 == 0
    rise = [s for s in drawing.shapes if s.layer == 'li1' and s.net == 'Y1' and s.x0 <= x <= s.x1]
    assert max(s.y1 for s in rise) == CROSSING_TOP == 2720 - 85 - 170
    assert ('Y1', x, CROSSING_TOP - RULES.licon // 2) in drawing.label_points


@pytest.mark.parametrize('least', [1150, 1151])
def test_crossing_aligned_to_the_other_half(least):
    drawing = half(FIRST_INVERTER, partial=True, align={'Y1': least})
    x = drawing.crossings['Y1']
    assert x >= least and x - least < 460 and (x - 230) % 460 == 0


def test_crossing_of_a_net_the_end_does_not_carry_fails():
    source = copy.deepcopy(FIRST_INVERTER)
    source['crossing'] = [{'net': 'A', 'at': 'lane 0'}]
    with pytest.raises(DrawError, match='crossing 1 carries A but its end lane 0 is Y1'):
        half(source, partial=True)


def test_crossing_of_one_net_twice_fails():
    source = copy.deepcopy(FIRST_INVERTER)
    source['crossing'] = [{'net': 'Y1', 'at': 'lane 0'}, {'net': 'Y1', 'at': 'node 0 p'}]
    with pytest.raises(DrawError, match='crossing 2: Y1 crosses twice'):
        half(source, partial=True)


# wire ends on diffusion contacts and met1 wires

def test_wire_from_a_diffusion_contact_rises_to_its_track():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1'}
    source['wire'] = [{'net': 'Y1', 'track': 3, 'between': ['node 0 n', 'gate 2']}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    x = drawing.node_slot[0].x
    riser = [s for s in drawing.shapes if s.layer == 'li1' and s.net == 'Y1' and s.x0 < x < s.x1 and s.y0 < 400]
    assert max(s.y1 for s in riser) >= 170 + 3 * 340 + 85


def test_met1_wire_lands_an_mcon_on_each_end():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1'}
    source['met1'] = [{'net': 'Y1', 'track': 4, 'between': ['node 0 n', 'node 0 p', 'gate 2']}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    mcons = [s for s in drawing.shapes if s.layer == 'mcon' and s.net == 'Y1']
    assert sorted((s.y0 + s.y1) // 2 for s in mcons) == [170 + 4 * 340] * 3
    body = [s for s in drawing.shapes if s.layer == 'met1' and s.net == 'Y1' and s.y1 - s.y0 == 140]
    assert len(body) == 1


def test_met1_landings_on_neighbouring_tracks_keep_m1_2():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1', 'lane': True}
    source['met1'] = [{'net': 'Y1', 'track': 3, 'between': ['lane 0', 'gate 2']},
                      {'net': 'A', 'track': 4, 'between': ['gate 1', 'gate 1']}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    assert drawing.gate_slot[1].reason == 'm1.2'
    assert drawing.gate_slot[1].x - drawing.lane_slot[0].x == 2 * (RULES.mcon // 2 + RULES.met1_end) + RULES.met1_space


def test_wire_end_on_a_node_without_that_contact_fails():
    source = copy.deepcopy(CHAIN)
    source['wire'] = [{'net': 'Y', 'track': 3, 'between': ['node 2 x', 'gate 2']}]
    with pytest.raises(DrawError, match="endpoint|no x contact"):
        draw('drawer_chain', source, SCHEMATIC)


# jogs, met1 on the mcon rows, tracks and crossings

def chain_joined_by_a_wire():
    source = copy.deepcopy(CHAIN)
    source['columns'][0] = {'node': 'Y1'}
    source['wire'] = [{'net': 'Y1', 'track': 2, 'between': ['node 0 n', 'node 0 p', 'gate 2']}]
    return source


def net_region(drawing, layer, net):
    region = db.Region()
    for shape in drawing.shapes:
        if shape.layer == layer and shape.net == net:
            region.insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    return region.merged()


def tms_half(source):
    return Drawer('ub_tms_1', source, TMS, partial=True).run()


def test_wire_from_a_node_joins_its_rows_past_a_contact():
    drawing = draw('drawer_chain', chain_joined_by_a_wire(), SCHEMATIC)
    li1 = net_region(drawing, 'li1', 'Y1')
    assert li1.count() == 1
    assert li1.bbox().bottom == drawing.pad_y['n'][0] and li1.bbox().top == drawing.pad_y['p'][1]


def test_crossing_on_the_first_column_stands_on_a_track():
    source = chain_joined_by_a_wire()
    source['crossing'] = [{'net': 'Y1', 'at': 'node 0 p'}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    assert drawing.crossings['Y1'] == drawing.node_slot[0].x
    assert (drawing.crossings['Y1'] - t.TRACK_X0) % t.SITE_WIDTH == 0
    assert drawing.left_shift(drawing.shapes) <= 0


def test_met1_on_the_mcon_row_lands_beside_it_at_a_gate():
    source = copy.deepcopy(CHAIN)
    source['met1'] = [{'net': 'Y1', 'track': 1, 'between': ['node 0 n', 'gate 2']}]
    drawing = draw('drawer_chain', source, SCHEMATIC)
    x = drawing.gate_slot[2].x
    mcons = [s for s in drawing.shapes if s.layer == 'mcon' and s.x0 < x < s.x1]
    assert [(s.y0 + s.y1) // 2 for s in mcons] == [track_y(2)]
    riser = net_region(drawing, 'met1', 'Y1') & db.Region(db.Box(x - 1, 0, x + 1, t.ROW_HEIGHT))
    assert riser.bbox().bottom < track_y(1) and riser.bbox().top > track_y(2)


def test_jog_carries_another_net_beside_its_node():
    source = copy.deepcopy(PAIR)
    source['columns'][0] = {'node': ['VGND', 'VPWR'], 'jog': 'A'}
    source['wire'] = [{'net': 'A', 'track': 3, 'between': ['lane 0', 'gate 1']}]
    source['wire'].append({'net': 'A', 'track': 5, 'between': ['lane 0', 'gate 1']})
    drawing = draw('drawer_pair', source, SCHEMATIC)
    lane = [s for s in drawing.shapes if s.layer == 'li1' and s.net == 'A' and s.x0 <= drawing.lane_slot[0].x <= s.x1
            and s.y1 - s.y0 > RULES.licon]
    assert lane and min(s.y0 for s in lane) == track_y(3) - RULES.mcon // 2
    assert max(s.y1 for s in lane) == track_y(5) + RULES.mcon // 2


def test_contact_rows_ignore_a_neighbour_across_a_break():
    source = {'columns': [
        {'node': 'dn'},
        {'gate': 'd4', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
        {'break': True},
        {'node': 'd1'},
        {'gate': 'D', 'contact': {'row': 'top'}},
        {'node': ['VGND', 'VPWR']},
    ]}
    drawing = tms_half(source)
    narrow = drawing.pdiff_edge - 420 - RULES.pdiff_poly_contact - RULES.licon
    assert drawing.poly_rows[1]['top'] == narrow
    assert drawing.poly_rows[2]['top'] < narrow


def test_met1_landings_of_two_nets_keep_m12():
    source = {
        'columns': [
            {'node': 'errn'},
            {'gate': 'ERR', 'contact': {'row': 'top'}},
            {'node': ['foot', 'VPWR'], 'contact': 'n'},
            {'break': True, 'row': 'n'},
            {'node': ['VGND', 'VPWR']},
            {'gate': 'errn', 'contact': {'row': 'top'}},
            {'node': 'ERR'},
        ],
        'wire': [{'net': 'errn', 'track': 3, 'between': ['node 0 n', 'node 0 p']},
                 {'net': 'ERR', 'track': 3, 'between': ['node 3 n', 'node 3 p']}],
        'met1': [{'net': 'errn', 'track': 3, 'between': ['node 0 p', 'gate 2']},
                 {'net': 'ERR', 'track': 4, 'between': ['node 3 p', 'gate 1']}],
    }
    drawing = tms_half(source)
    assert drawing.gate_slot[1].x - drawing.node_slot[0].x == 2 * (RULES.mcon // 2 + RULES.met1_end) + RULES.met1_space
    assert drawing.gate_slot[1].reason == 'm1.2'


def test_gate_that_asks_for_a_track_stands_on_one():
    source = copy.deepcopy(PAIR)
    source['columns'][5] = {'gate': 'B', 'contact': {'row': 'top'}, 'track': True}
    drawing = draw('drawer_pair', source, SCHEMATIC)
    assert (drawing.gate_slot[2].x - t.TRACK_X0) % t.SITE_WIDTH == 0
    assert drawing.gate_slot[2].reason == 'its li1 track'
