import klayout.db as db
import pytest

from ubslack import template as t
from ubslack.picture import PictureError, svg


def write_cell(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell('square')
    cell.shapes(layout.layer(*t.LAYERS['pr_boundary'])).insert(db.Box(0, 0, 460, 2720))
    ring = db.Region(db.Box(0, 1000, 400, 1400)) - db.Region(db.Box(100, 1100, 300, 1300))
    cell.shapes(layout.layer(*t.LAYERS['li1'])).insert(ring)
    cell.shapes(layout.layer(*t.LAYERS['poly'])).insert(db.Box(-100, 0, 150, 500))
    layout.write(str(path))


def test_shapes_clipped_to_the_cell_with_holes_kept(tmp_path):
    write_cell(tmp_path / 'square.gds')
    text = svg(tmp_path / 'square.gds', 'square', 'test')
    assert text.count('<polygon') == 2
    assert 'points="0.0,272.0 0.0,222.0 15.0,222.0 15.0,272.0"' in text
    ring = next(line for line in text.splitlines() if '40.0,' in line and '<polygon' in line)
    assert '10.0,' in ring and '30.0,' in ring


def test_missing_cell_fails(tmp_path):
    write_cell(tmp_path / 'square.gds')
    with pytest.raises(PictureError):
        svg(tmp_path / 'square.gds', 'nocell', 'test')
