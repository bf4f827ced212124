import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ubslack import template as t
from ubslack.drawer import DrawError, Drawer, load
from ubslack.gds import cell_conductors, labels, net_metal, open_cell, region
from ubslack.layout import LayoutError, build, draw_halves

CASES = Path(__file__).resolve().parent / 'cases'
CELL = 'double_chain'
ROW = t.ROW_HEIGHT

# an upper half that draws the third inverter only
THIRD_ONLY = """
columns = [
    { node = ["VGND", "VPWR"] },
    { gate = "n2", contact = { row = "top" } },
    { node = "n3", lane = true },
]

[[crossing]]
net = "n2"
at = "gate 1"
"""


def cells_folder(folder, **sources):
    # the case's files, with the text of a half's source replaced where given
    folder.mkdir(exist_ok=True)
    for suffix in ('spice', 'toml', 'lower.layout', 'upper.layout'):
        shutil.copyfile(CASES / f'{CELL}.{suffix}', folder / f'{CELL}.{suffix}')
    for half, text in sources.items():
        (folder / f'{CELL}.{half}.layout').write_text(text)
    return folder


@pytest.fixture(scope='module')
def built(tmp_path_factory):
    build_dir = tmp_path_factory.mktemp('build')
    cell, width, _, points = build(CELL, build_dir, cells=CASES)
    return build_dir, width, points


def test_stitched_cell_is_two_rows_high(built):
    build_dir, width, _ = built
    layout = db.Layout()
    layout.read(str(build_dir / 'gds' / f'{CELL}.gds'))
    assert [cell.name for cell in layout.each_cell()] == [CELL]
    _, _, boundary = open_cell(build_dir / 'gds' / f'{CELL}.gds', CELL)
    assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (0, 0, width, 2 * ROW)


def test_lef_names_the_double_site(built):
    build_dir, width, _ = built
    text = (build_dir / 'lef' / f'{CELL}.lef').read_text()
    assert 'SITE ubslack_double ;' in text
    assert f'SIZE {width / 1000:.3f} BY 5.440 ;' in text


def test_both_pins_have_access(built):
    _, _, points = built
    assert [entry.split()[0] for entry in points.split(', ')] == ['A', 'Y']


def test_work_folder_keeps_both_halves(built):
    build_dir, _, _ = built
    work = build_dir / 'drawn' / CELL
    for half in ('lower', 'upper'):
        assert (work / f'{CELL}.{half}.gds').is_file()
        assert (work / f'{CELL}.{half}.finished.gds').is_file()


def test_crossings_agree():
    lower, upper = draw_halves(CELL, CASES)
    assert set(lower.crossings) == {'n2'}
    assert lower.crossings == upper.crossings

    # the upper half's crossing stands further right than the lower half's would on its own
    alone = Drawer(CELL, load(CASES / f'{CELL}.lower.layout'), CASES / f'{CELL}.spice', partial=True).run()
    assert alone.crossings['n2'] < lower.crossings['n2']


def test_crossing_joins_both_halves(built):
    build_dir, _, _ = built
    lower, _ = draw_halves(CELL, CASES)
    x = lower.crossings['n2']
    layout, cell, _ = open_cell(build_dir / 'gds' / f'{CELL}.gds', CELL)
    seed = db.Region(db.Box(x - 1, ROW - 400, x + 1, ROW - 398))
    li1 = net_metal(seed, cell_conductors(cell, layout))['li1']
    assert li1.bbox().bottom < ROW - 500 and li1.bbox().top > ROW + 500


def test_only_the_ports_are_labelled(built):
    build_dir, _, _ = built
    layout, cell, _ = open_cell(build_dir / 'gds' / f'{CELL}.gds', CELL)
    assert sorted(text for text, _, _ in labels(cell, layout, 'li1_label')) == ['A', 'Y']
    assert region(cell, layout, 'li1_pin').count() == 2


def test_device_left_undrawn_fails(tmp_path):
    cells = cells_folder(tmp_path / 'cells', upper=THIRD_ONLY)
    with pytest.raises(DrawError, match="MN4, MP4 not drawn"):
        draw_halves(CELL, cells)


def test_device_drawn_twice_fails(tmp_path):
    cells = cells_folder(tmp_path / 'cells', upper=(CASES / f'{CELL}.lower.layout').read_text())
    with pytest.raises(DrawError, match='lacks or the other half draws'):
        draw_halves(CELL, cells)


def test_crossing_in_one_half_only_fails(tmp_path):
    text = (CASES / f'{CELL}.upper.layout').read_text()
    cells = cells_folder(tmp_path / 'cells', upper=text[:text.index('[[crossing]]')])
    with pytest.raises(LayoutError, match='n2 in the lower half only'):
        draw_halves(CELL, cells)


def test_crossings_that_do_not_meet_fail():
    with pytest.raises(LayoutError, match=r'crossings of n2 at 1\.61 and 2\.07 um still stand apart'):
        draw_halves(CELL, CASES, rounds=1)


def test_missing_half_fails(tmp_path):
    cells = cells_folder(tmp_path / 'cells')
    (cells / f'{CELL}.upper.layout').unlink()
    with pytest.raises(DrawError, match='is missing'):
        build(CELL, tmp_path / 'build', cells=cells)
