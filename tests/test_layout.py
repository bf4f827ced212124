from pathlib import Path

import pytest

from ubslack.drawer import DrawError
from ubslack.layout import run_drawer

CASES = Path(__file__).resolve().parent / 'cases'
ROOT = CASES.parents[1]


def test_drawing_of_a_cell(tmp_path):
    generated = run_drawer('ub_dutytrim_1', ROOT / 'cells' / 'ub_dutytrim_1.layout', tmp_path)
    assert generated == tmp_path / 'ub_dutytrim_1.gds'
    assert generated.stat().st_size > 0


def test_drawer_stops_on_a_bad_source(tmp_path):
    source = tmp_path / 'ub_dutytrim_1.layout'
    source.write_text((ROOT / 'cells' / 'ub_dutytrim_1.layout').read_text().replace('"LOW"', '"LOWER"'))
    with pytest.raises(DrawError, match='net LOWER'):
        run_drawer('ub_dutytrim_1', source, tmp_path)
    assert not (tmp_path / 'ub_dutytrim_1.gds').exists()
