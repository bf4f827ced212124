from pathlib import Path

import pytest

from ubslack import specify

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / 'cases'
MODEL = ROOT / 'cells' / 'ub_dlystage_1.v'


def test_the_committed_model_carries_the_current_block():
    text = MODEL.read_text()
    assert specify.update(text, 'ub_dlystage_1', specify.TYPICAL) == text


def test_each_delay_is_the_stated_table_entry():
    library = specify.read_library(specify.TYPICAL)
    cell = library.get_group('cell', 'ub_dlystage_1')
    expected = {}
    for pin in cell.get_groups('pin'):
        for timing in pin.get_groups('timing'):
            rise = timing.get_group('cell_rise').get_array('values')[specify.SLEW_INDEX][specify.LOAD_INDEX]
            fall = timing.get_group('cell_fall').get_array('values')[specify.SLEW_INDEX][specify.LOAD_INDEX]
            expected[(specify.unquote(timing['related_pin']), specify.unquote(pin.args[0]))] = (rise, fall)
    written = {}
    for line in MODEL.read_text().splitlines():
        if '=>' in line and '=' in line.split('=>')[1]:
            source, rest = line.strip().lstrip('(').split(' => ')
            sink, values = rest.split(') = (')
            rise, fall = (float(v) for v in values.rstrip(');').split(','))
            written[(source, sink)] = (rise, fall)
    assert set(written) == set(expected)
    for arc, (rise, fall) in written.items():
        assert rise == pytest.approx(expected[arc][0], abs=5e-4)
        assert fall == pytest.approx(expected[arc][1], abs=5e-4)


def test_a_new_block_goes_before_endmodule_once():
    text = 'module ub_dlystage_1 (A, Y);\n    not n0 (Y, A);\n\nendmodule\n'
    once = specify.update(text, 'ub_dlystage_1', specify.TYPICAL)
    assert once.count('    specify\n') == 1 and once.index('endspecify') < once.index('endmodule')
    assert specify.update(once, 'ub_dlystage_1', specify.TYPICAL) == once


def test_a_model_without_one_endmodule_fails():
    with pytest.raises(specify.SpecifyError, match='0 endmodule'):
        specify.update('module m;\n', 'ub_dlystage_1', specify.TYPICAL)
    with pytest.raises(specify.SpecifyError, match='2 endmodule'):
        specify.update('endmodule\nendmodule\n', 'ub_dlystage_1', specify.TYPICAL)


def test_a_table_without_the_entry_fails():
    with pytest.raises(specify.SpecifyError, match='no entry'):
        specify.block('ub_dlystage_1', CASES / 'specify_small.lib')


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(specify.SpecifyError, match='missing'):
        specify.block('ub_dlystage_1', tmp_path / 'none.lib')
    with pytest.raises(specify.SpecifyError, match='cannot be read'):
        specify.block('ub_dlystage_1', CASES / 'specify_garbled.lib')


def test_a_cell_not_in_the_library_fails():
    with pytest.raises(specify.SpecifyError, match='0 cells named ub_other_1'):
        specify.block('ub_other_1', specify.TYPICAL)
