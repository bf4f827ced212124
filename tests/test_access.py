from pathlib import Path

import pytest

from test_finish import write_generated
from ubslack.access import AccessError, access_points, check, count, pattern, read_gds, read_lef
from ubslack.finish import finish

CASES = Path(__file__).parent / 'cases'
PORTS = ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']


def abstract(name):
    return read_lef(CASES / f'{name}.lef', name)


# one pin, other nets to the right and above

def test_pin_with_one_legal_point():
    cell = abstract('access_one')
    assert count(cell) == {'A': {'R0': [(690, 1190)], 'MX': [(690, 1530)]}}
    assert check(cell)


def test_landings_five_nanometres_too_close():
    cell = abstract('access_short')
    assert access_points(cell, 'A', 'R0') == []
    assert access_points(cell, 'A', 'MX') == []
    with pytest.raises(AccessError, match='A has 0 in R0, A has 0 in MX'):
        check(cell)


def test_narrow_landing_clears_a_wire_beside():
    # the 0.29 um landing is 5 nm short of the wire at the right, the 0.23 um one is not
    assert access_points(abstract('access_beside'), 'A', 'R0') == [(690, 1190)]


def test_a_larger_least_count_refuses():
    with pytest.raises(AccessError, match=r'at least 2 needed\): A has 1 in R0'):
        check(abstract('access_one'), least=2)


# pins together

def test_pins_on_neighbouring_tracks_of_a_column():
    cell = abstract('access_stacked')
    assert {pin: len(points['R0']) for pin, points in count(cell).items()} == {'A': 1, 'B': 1}
    assert pattern(cell, 'R0') is None
    with pytest.raises(AccessError, match='in R0 no choice of one access point'):
        check(cell)


def test_pins_on_a_diagonal():
    cell = abstract('access_apart')
    assert pattern(cell, 'R0') == {'A': (690, 1190), 'B': (230, 1530)}
    assert pattern(cell, 'MX') == {'A': (690, 1530), 'B': (230, 1190)}


# bad inputs

def test_garbled_lef():
    with pytest.raises(AccessError, match='line 40: RECT needs four numbers, got 3'):
        abstract('access_garbled')


def test_missing_lef_and_macro(tmp_path):
    with pytest.raises(AccessError, match='no such LEF file'):
        read_lef(tmp_path / 'absent.lef', 'access_one')
    with pytest.raises(AccessError, match='no MACRO other_cell'):
        read_lef(CASES / 'access_one.lef', 'other_cell')


@pytest.mark.parametrize('cut, message', [
    ('\nEND access_one\n', 'unexpected END LIBRARY'),
    ('  SIZE 1.380 BY 2.720 ;\n', 'has no SIZE'),
    ('1.105 0.775', 'not a number'),
    ('    PORT\n', 'RECT outside a layer'),
])
def test_truncated_lef(tmp_path, cut, message):
    text = (CASES / 'access_one.lef').read_text()
    assert cut in text
    replacement = '1.105 O.775' if cut == '1.105 0.775' else ''
    path = tmp_path / 'access_one.lef'
    path.write_text(text.replace(cut, replacement, 1))
    with pytest.raises(AccessError, match=message):
        read_lef(path, 'access_one')


def test_lef_cut_short(tmp_path):
    text = (CASES / 'access_one.lef').read_text()
    path = tmp_path / 'access_one.lef'
    path.write_text(text[:text.index('  OBS')])
    with pytest.raises(AccessError, match='MACRO access_one has no END'):
        read_lef(path, 'access_one')


def test_finished_gds(tmp_path):
    source = write_generated(tmp_path / 'generated.gds')
    finish(source, 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds')
    found = count(read_gds(tmp_path / 'tiny_cell.gds', 'tiny_cell', PORTS))
    assert found['A']['R0'] == [(690, 510), (690, 850), (690, 1190)]
    assert found['Y']['R0'] == [(1150, 510)]


def test_missing_or_garbled_gds(tmp_path):
    with pytest.raises(AccessError, match='no such GDS file'):
        read_gds(tmp_path / 'absent.gds', 'tiny_cell', PORTS)
    garbled = tmp_path / 'garbled.gds'
    garbled.write_bytes(b'not a stream file\n')
    with pytest.raises(AccessError, match='cannot be read'):
        read_gds(garbled, 'tiny_cell', PORTS)
    source = write_generated(tmp_path / 'generated.gds', abutment=False)
    with pytest.raises(AccessError, match='has no cell other_cell'):
        read_gds(source, 'other_cell', PORTS)
    with pytest.raises(AccessError, match='has no prBoundary'):
        read_gds(source, 'tiny_cell', PORTS)


# the cell's own mcons

@pytest.mark.parametrize('via, points', [
    # another net's mcon 0.185 um left of the track point's mcon, and 0.19 um
    ('0.250 1.105 0.420 1.275', []),
    ('0.245 1.105 0.415 1.275', [(690, 1190)]),
])
def test_track_point_keeps_ct2_from_the_cells_mcons(tmp_path, via, points):
    text = (CASES / 'access_one.lef').read_text()
    path = tmp_path / 'access_one.lef'
    path.write_text(text.replace('  END\nEND access_one', f'      LAYER mcon ;\n        RECT {via} ;\n  END\nEND access_one'))
    assert access_points(read_lef(path, 'access_one'), 'A', 'R0') == points


def test_pins_own_mcon_on_the_track_point(tmp_path):
    text = (CASES / 'access_one.lef').read_text()
    path = tmp_path / 'access_one.lef'
    path.write_text(text.replace('    END\n  END A', '      LAYER mcon ;\n        RECT 0.605 1.105 0.775 1.275 ;\n    END\n  END A'))
    assert access_points(read_lef(path, 'access_one'), 'A', 'R0') == [(690, 1190)]
