import importlib.util
from pathlib import Path

import pytest

from ubslack import characterise, ngspice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location('dfrtp_compare', ROOT / 'benches' / 'dfrtp_compare.py')
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

VDD = 1.8


def log_lines(**changes):
    figures = {}
    for cell in compare.CELLS:
        states = iter(compare.STATES)
        for activity in ('idle', 'toggle'):
            for turn in (1, 2):
                data, level = next(states)
                prefix = f'{cell}_{activity}{turn}'
                figures[f'{prefix}_leakage_pw'] = 100.0
                figures[f'{prefix}_d_v'] = data * VDD
                figures[f'{prefix}_q_v'] = level * VDD
        figures.update({f'{cell}_idle_energy_fj': 20.0, f'{cell}_toggle_energy_fj': 50.0,
                        f'{cell}_rise_ps': 250.0, f'{cell}_fall_ps': 240.0, f'{cell}_idle_q_peak_v': 0.01})
    figures.update({'tms_idle_err_peak_v': 0.01, 'tms_toggle_err_peak_v': 0.02, 'period_ns': 5, 'cycles': 8})
    figures.update(changes)
    return '\n'.join(f'{name} = {value}' for name, value in figures.items() if value is not None)


# reading the deck's output

def test_clean_output():
    found = compare.simulated(log_lines(), VDD)
    assert found['tms_leakage_pw'] == 100.0
    assert found['ff_rise_ps'] == 250.0


@pytest.mark.parametrize('changes, message', [
    ({'tms_idle2_q_v': 0.0}, 'not all four'),
    ({'ff_toggle1_d_v': 0.9}, 'near neither rail'),
    ({'tms_toggle_err_peak_v': 1.7}, 'ERR of the toggle ub_tms_1 fired'),
    ({'tms_idle_err_peak_v': 0.181}, 'near neither rail'),
    ({'ff_idle_q_peak_v': 1.7}, 'Q of the idle ff cell moved'),
])
def test_output_that_must_fail(changes, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.simulated(log_lines(**changes), VDD)


def test_a_rail_fraction_just_inside_passes():
    assert compare.simulated(log_lines(tms_toggle_err_peak_v=0.179), VDD)


def test_missing_figure_fails():
    with pytest.raises(compare.benchlog.BenchLogError, match='does not print ff_fall_ps'):
        compare.simulated(log_lines(ff_fall_ps=None), VDD)


# one point against the kit's own Liberty

@pytest.fixture(scope='module')
def measured(tmp_path_factory):
    corner = characterise.corners()[compare.CORNER]
    kit = compare.kit_figures(compare.kit_library(compare.kit_path(compare.KIT_LIBERTY)), corner)
    log = ngspice.run(compare.deck_text(corner, kit), tmp_path_factory.mktemp('dfrtp_compare'))
    return compare.simulated(log, corner['vdd']), kit


def test_energy_of_d_against_the_kit_liberty(measured):
    # the energy that toggling D adds lies in D's and Q's pins and the load, which the schematic
    # netlist models as the kit's extraction does, so 15% tells a factor of 2 or a lost edge
    found, kit = measured
    simulated = found['ff_toggle_energy_fj'] - found['ff_idle_energy_fj']
    expected = kit['toggle_energy_fj'] - kit['idle_energy_fj']
    assert abs(simulated - expected) <= 0.15 * expected, f'{simulated:.1f} fJ against {expected:.1f} fJ'


@pytest.mark.parametrize('edge', ['rise', 'fall'])
def test_clock_to_q_against_the_kit_liberty(measured, edge):
    # the kit's netlist has no wiring or junctions, so it runs about 30% faster than its Liberty;
    # a factor of 2 either way falls outside 45%
    found, kit = measured
    simulated, expected = found[f'ff_{edge}_ps'], kit[f'{edge}_ps']
    assert 0.55 * expected <= simulated <= expected, f'{simulated:.1f} ps against {expected:.1f} ps'
