import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ubslack import benchlog, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / 'benches' / 'fdm_setup.sp'
STANDIN = ROOT / 'tests' / 'cases' / 'fdm_standin.spice'

VDD = 1.8
LIMIT = 25
RESOLUTION = 5

CASES = [f'{edge}_{dname}_{ckname}' for edge in ('rise', 'fall') for dname in ('sharp', 'slow')
         for ckname in ('ckfast', 'ckslow')]
NAMES = [f'{case}_{figure}' for case in CASES
         for figure in ('setup_ps', 'offset_ps', 'margin_ps', 'missed')] + ['least_margin_ps', 'covered']

# setup and offset of each stand-in in ps, for the rising and then the falling D edge. Most lie
# 2.5 ps off the bench's 5 ps grid, so that setup reads 2.5 ps more and offset 2.5 ps less.
STANDINS = {
    'at_limit': (97.5, 97.5, 127.5, 127.5),
    'at_limit_rounding': (107.5, 107.5, 137.5, 137.5),
    'past_limit': (97.5, 97.5, 122.5, 122.5),
    'readback': (83, 141, 176, 229),
    'hole': (147.5, 147.5, 97.5, 97.5),
    'offset_before_sweep': (97.5, 97.5, 1200, 1200),
    'err_never_high': (-520, -520, -500, -500),
    'rise_least': (97.5, 147.5, 137.5, 197.5),
    'fall_least': (147.5, 97.5, 197.5, 137.5),
}


def deck(cell):
    body = BENCH.read_text().split('\n', 1)[1]
    return '\n'.join(['fdm_setup on a stand-in ub_tms_1', f'.param vdd={VDD}', cell, body])


def standin(setup_rise, setup_fall, offset_rise, offset_fall):
    return STANDIN.read_text().format(high=VDD, setup_rise=setup_rise, setup_fall=setup_fall,
                                      offset_rise=offset_rise, offset_fall=offset_fall)


def delays(name, edge):
    setup_rise, setup_fall, offset_rise, offset_fall = STANDINS[name]
    return (setup_rise, offset_rise) if edge == 'rise' else (setup_fall, offset_fall)


@pytest.fixture(scope='module')
def logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp('fdm_setup')
    workers = min(len(STANDINS), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {name: pool.submit(ngspice.run, deck(standin(*values)), folder / name)
                for name, values in STANDINS.items()}


def sweep(logs, name):
    return benchlog.figures(logs[name].result(), NAMES, name)


def margins(figures):
    return {case: figures[f'{case}_margin_ps'] for case in CASES}


# margin at the limit
# The bisection leaves the margin a few fs off the grid, so the bench judges it in whole ps. The
# second case is one where the unrounded margin of 110 to 135 ps fell 7e-15 ps short of 25 ps.
@pytest.mark.parametrize('name', ['at_limit', 'at_limit_rounding'])
def test_margin_at_limit_is_covered(logs, name):
    figures = sweep(logs, name)
    assert set(margins(figures).values()) == {LIMIT}
    assert figures['least_margin_ps'] == LIMIT
    assert figures['covered'] == 1


def test_margin_past_limit_is_not_covered(logs):
    figures = sweep(logs, 'past_limit')
    assert set(margins(figures).values()) == {LIMIT - RESOLUTION}
    assert figures['least_margin_ps'] == LIMIT - RESOLUTION
    assert figures['covered'] == 0


@pytest.mark.parametrize('case', CASES)
def test_setup_and_offset_read_back(logs, case):
    figures = sweep(logs, 'readback')

    # the stand-in's delays are the second calculation that the bench's figures are held against
    setup, offset = delays('readback', case.split('_')[0])
    assert setup <= figures[f'{case}_setup_ps'] < setup + RESOLUTION
    assert offset - RESOLUTION < figures[f'{case}_offset_ps'] <= offset
    assert figures[f'{case}_margin_ps'] == figures[f'{case}_offset_ps'] - figures[f'{case}_setup_ps']
    assert figures[f'{case}_missed'] == 0


def test_offset_below_setup_is_a_hole(logs):
    figures = sweep(logs, 'hole')
    assert all(figures[f'{case}_missed'] > 0 for case in CASES)
    assert all(margin < 0 for margin in margins(figures).values())
    assert figures['covered'] == 0


# boundary outside the sweep
@pytest.mark.parametrize('name', ['offset_before_sweep', 'err_never_high'])
def test_boundary_outside_sweep_is_not_covered(logs, name):
    figures = sweep(logs, name)
    assert all(figures[f'{case}_missed'] == 0 for case in CASES)
    assert figures['covered'] == 0


@pytest.mark.parametrize('name, least, other', [('rise_least', 'rise', 'fall'),
                                                 ('fall_least', 'fall', 'rise')])
def test_least_margin_is_the_smaller_edge(logs, name, least, other):
    figures = sweep(logs, name)
    expected = {}
    for edge in (least, other):
        setup, offset = delays(name, edge)
        expected[edge] = (offset - RESOLUTION / 2) - (setup + RESOLUTION / 2)
    assert expected[least] < expected[other]
    for case, margin in margins(figures).items():
        assert margin == expected[case.split('_')[0]]
    assert figures['least_margin_ps'] == expected[least]
    assert figures['covered'] == 1


# inputs that must fail
def test_deck_without_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match='unknown subckt'):
        ngspice.run(deck(''), tmp_path / 'fdm_setup')


@pytest.mark.parametrize('dropped', ['covered', 'rise_slow_ckfast_offset_ps'])
def test_log_without_figure_fails(logs, dropped):
    lines = logs['at_limit'].result().splitlines()
    log = '\n'.join(line for line in lines if not line.startswith(dropped))
    with pytest.raises(benchlog.BenchLogError, match='does not print'):
        benchlog.figures(log, NAMES)


def test_log_with_garbled_figure_fails(logs):
    log = logs['at_limit'].result().replace('covered = 1', 'covered = yes')
    with pytest.raises(benchlog.BenchLogError, match='not a number'):
        benchlog.figures(log, NAMES)
