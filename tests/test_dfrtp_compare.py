import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location('dfrtp_compare', ROOT / 'benches' / 'dfrtp_compare.py')
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

VDD = 1.8
DEGRADE = 0.1

# a long setup, D after CK, and a bisection that closes between 79.8 and 80.5 ps
TRIALS = [[2000, 1, 300.0], [-500, 0, 0], [750, 1, 300.0], [125, 1, 310.0], [-187.5, 0, 0],
          [80.5, 1, 329.0], [79.8, 1, 335.0]]

# a setup arc in the kit's form, 80 ps for D rising and 200 ps for D falling at the middle
KIT = '''library ("kit") {
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.10, 0.32, 0.62", "0.01, 0.20, 0.50", "-0.09, 0.11, 0.40");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.05, 0.17, 0.24", "-0.01, 0.08, 0.14", "-0.04, 0.04, 0.10");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
    }
}
'''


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


# the setup table of the kit's Liberty

def setup_table(old=None, new=''):
    text = KIT if old is None else KIT.replace(old, new, 1)
    assert text != KIT or old is None
    return compare.kit_setup(compare.parse_liberty(text))


def test_setup_table():
    figures = setup_table()
    assert figures['setup_rise_ps'] == pytest.approx(80.0)
    assert figures['setup_fall_ps'] == pytest.approx(200.0)
    assert (figures['setup_ck_slew'], figures['setup_d_slew']) == (0.5, 0.5)
    assert figures['degrade'] == pytest.approx(0.1)


def test_setup_table_takes_each_edge_from_its_own_group():
    figures = setup_table('"0.01, 0.20, 0.50"', '"0.01, 0.03, 0.50"')
    assert figures['setup_fall_ps'] == pytest.approx(30.0)
    assert figures['setup_rise_ps'] == pytest.approx(80.0)


@pytest.mark.parametrize('old, new, message', [
    ('violation_delay_degrade_pct : 10.0;', '', 'no violation_delay_degrade_pct'),
    ('variable_1 : "related_pin_transition";', 'variable_1 : "constrained_pin_transition";', 'indexed by'),
    ('variable_2 : "constrained_pin_transition";', '', 'indexed by'),
    ('"0.01, 0.20, 0.50", ', '', 'not 3 by 3'),
    ('index_1("0.01, 0.5, 1.5");\n                    index_2("0.01, 0.5, 1.5");\n                    values("0.05',
     'index_1("0.01, 0.6, 1.5");\n                    index_2("0.01, 0.5, 1.5");\n                    values("0.05',
     'other slews'),
    ('related_pin : "CLK";\n                rise', 'related_pin : "CK";\n                rise', 'not CLK'),
    ('"setup_rising"', '"setup_falling"', '0 setup arcs of D'),
    ('"hold_rising"', '"setup_rising"', '2 setup arcs of D'),
])
def test_setup_table_that_must_fail(old, new, message):
    with pytest.raises(compare.CompareError, match=message):
        setup_table(old, new)


# the bookkeeping of the bisection

def test_setup_is_the_least_passing_trial():
    assert compare.setup_time(TRIALS, DEGRADE, 'x') == (80.5, 300.0)


def test_setup_trials_in_either_order():
    assert compare.setup_time(TRIALS[:2] + TRIALS[:1:-1], DEGRADE, 'x') == (80.5, 300.0)


@pytest.mark.parametrize('delay, setup', [(329.99, 79.8), (330.01, 80.5)])
def test_setup_at_the_push_out_limit(delay, setup):
    trials = TRIALS[:-1] + [[79.8, 1, delay], [79.1, 0, 0]]
    assert compare.setup_time(trials, DEGRADE, 'x')[0] == setup


@pytest.mark.parametrize('failed, message', [(79.5, None), (79.49, 'bracketed to 1.01 ps')])
def test_setup_at_the_resolution_limit(failed, message):
    trials = TRIALS[:-1] + [[failed, 0, 0]]
    if message is None:
        assert compare.setup_time(trials, DEGRADE, 'x')[0] == 80.5
    else:
        with pytest.raises(compare.CompareError, match=message):
            compare.setup_time(trials, DEGRADE, 'x')


@pytest.mark.parametrize('trials, message', [
    (TRIALS[:2], 'too few'),
    (TRIALS + [[80.1, 0.5, 320.0]], 'garbled'),
    (TRIALS + [[80.1, 1]], 'garbled'),
    ([[2000, 0, 0]] + TRIALS[1:], 'did not take D with the long setup'),
    (TRIALS[:1] + [[-500, 1, 320.0]] + TRIALS[2:], 'with the short setup'),
    (TRIALS + [[90.0, 0, 0]], 'failed at a setup of 90 ps'),
])
def test_setup_trials_that_must_fail(trials, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.setup_time(trials, DEGRADE, 'x')


def trial_lines(skip=None):
    names = [f'setup_{cell}_{edge}' for cell in compare.CELLS for edge in compare.EDGES]
    return '\n'.join(f'{name} {" ".join(str(value) for value in trial)}'
                     for trial in TRIALS for name in names if name != skip)


def test_setups_from_the_deck_output():
    found = compare.setups(trial_lines(), DEGRADE)
    assert found['ff_setup_fall_ps'] == 80.5
    assert found['tms_overhead_rise_ps'] == 380.5


def test_setups_with_a_cell_missing():
    with pytest.raises(compare.CompareError, match='0 setup trials for setup_ff_rise'):
        compare.setups(trial_lines(skip='setup_ff_rise'), DEGRADE)


def test_setups_with_a_garbled_line():
    with pytest.raises(compare.ngspice.SimulationError, match='garbled setup_tms_fall'):
        compare.setups(trial_lines() + '\nsetup_tms_fall 80.2 yes 320', DEGRADE)
