from pathlib import Path

import pytest

from ubslack import benchlog

CASES = Path(__file__).parent / 'cases'


def test_a_good_log_gives_every_figure():
    found = benchlog.read(CASES / 'benchlog_good.txt')
    assert len(found) == 35
    assert found['high8_ps'] == 7656.11
    assert found['low15_ps'] == 5566.3
    assert found['codes'] == 16
    assert 'phase' not in found


def test_named_figures_come_alone():
    found = benchlog.read(CASES / 'benchlog_good.txt', ['high8_ps', 'low8_ps'])
    assert found == {'high8_ps': 7656.11, 'low8_ps': 7515.18}


def test_a_garbled_value_fails():
    with pytest.raises(benchlog.BenchLogError, match='line 50: high7_ps is not a number'):
        benchlog.read(CASES / 'benchlog_garbled.txt', ['high8_ps'])


def test_a_missing_figure_fails():
    assert benchlog.read(CASES / 'benchlog_missing.txt', ['high8_ps'])['high8_ps'] == 7656.11
    with pytest.raises(benchlog.BenchLogError, match='does not print low11_ps, codes'):
        benchlog.read(CASES / 'benchlog_missing.txt', ['high8_ps', 'low11_ps', 'codes'])


@pytest.mark.parametrize('text', ['codes = nan\n', 'codes = 1e\n', 'codes =\n', 'codes = 16\ncodes = 15\n'])
def test_an_unreadable_figure_fails(text):
    with pytest.raises(benchlog.BenchLogError, match='codes'):
        benchlog.figures(text)


def test_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(benchlog.BenchLogError, match='missing'):
        benchlog.read(tmp_path / 'run.log')
    (tmp_path / 'run.log').write_text('Note: Simulation executed from .control section\n')
    with pytest.raises(benchlog.BenchLogError, match='no figure'):
        benchlog.read(tmp_path / 'run.log')


def test_corner_series_reads_each_corner(tmp_path):
    for corner, value in (('tt', 1), ('ss', 2)):
        log = benchlog.log_path(tmp_path, 'bench', corner)
        log.parent.mkdir(parents=True)
        log.write_text(f'figure = {value}\n')
    series = benchlog.corner_series(tmp_path, 'bench', ['tt', 'ss'], lambda log: benchlog.read(log)['figure'])
    assert series == {'tt': 1, 'ss': 2}


def test_corner_series_with_a_corner_missing_fails(tmp_path):
    log = benchlog.log_path(tmp_path, 'bench', 'tt')
    log.parent.mkdir(parents=True)
    log.write_text('figure = 1\n')
    with pytest.raises(benchlog.BenchLogError, match='ss/run.log is missing'):
        benchlog.corner_series(tmp_path, 'bench', ['tt', 'ss'], benchlog.read)
