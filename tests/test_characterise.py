import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ubslack import characterise as c
from ubslack import liberty, ngspice
from ubslack.cellview import Cell, CellError, lef_area, when

CASES = Path(__file__).parent / 'cases'
PORTS = ['A', 'T', 'RI', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y', 'RO']
FUNCTIONS = {'Y': '!(A & T)', 'RO': '!RI | (A & !T)'}
CORNER = {'name': 'tt_025C_1v80', 'process': 'tt', 'vdd': 1.8, 'temp': 25}


def stage():
    return Cell('ub_dlystage_1', PORTS, ['Y', 'RO'], FUNCTIONS, 21.2704)


# cell view

def test_arcs_follow_the_function():
    found = {(a['output'], a['input']): a for a in stage().arcs()}
    assert set(found) == {('Y', 'A'), ('Y', 'T'), ('RO', 'A'), ('RO', 'T'), ('RO', 'RI')}
    assert found[('RO', 'A')]['sense'] == 'positive_unate'
    assert found[('Y', 'A')]['sense'] == 'negative_unate'
    assert [when(s) for s in found[('RO', 'RI')]['states']] == ['!A&!T', '!A&T', 'A&T']
    assert [when(s) for s in found[('RO', 'A')]['states']] == ['!T&RI']


def test_quiet_states_switch_no_output():
    assert [when(s) for s in stage().quiet_states('A')] == ['!T&!RI']
    assert [when(s) for s in stage().quiet_states('RI')] == ['A&!T']


def test_a_function_that_is_not_unate_is_refused():
    cell = Cell('xor', ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'], ['Y'], {'Y': 'A ^ B'}, 1.0)
    with pytest.raises(CellError, match='not unate'):
        cell.arcs()


def test_a_function_of_an_unknown_pin_is_refused():
    with pytest.raises(CellError, match='not inputs'):
        Cell('stage', PORTS, ['Y', 'RO'], {'Y': '!(A & Q)', 'RO': 'RI'}, 1.0)


def test_a_garbled_function_is_refused():
    with pytest.raises(CellError, match='cannot be read'):
        Cell('stage', PORTS, ['Y', 'RO'], {'Y': '!(A & ', 'RO': 'RI'}, 1.0)


def test_an_output_without_function_is_refused():
    with pytest.raises(CellError, match='no function for RO'):
        Cell('stage', PORTS, ['Y', 'RO'], {'Y': 'A'}, 1.0)


def test_area_comes_from_the_lef_size(tmp_path):
    lef = tmp_path / 'cell.lef'
    lef.write_text('MACRO stage\n  SIZE 7.820 BY 2.720 ;\nEND stage\n')
    assert lef_area(lef, 'stage') == pytest.approx(21.2704)
    lef.write_text('MACRO stage\nEND stage\n')
    with pytest.raises(CellError, match='no SIZE'):
        lef_area(lef, 'stage')


# table index

def test_loads_run_from_the_smallest_to_the_maximum():
    loads = c.loads_for(0.059)
    assert loads[0] == c.SMALLEST_LOAD and loads[-1] == 0.059 and len(loads) == c.LOAD_POINTS
    assert all(b > a for a, b in zip(loads, loads[1:]))


def test_a_maximum_load_below_the_table_range_fails():
    with pytest.raises(c.CharacterisationError, match='no table range'):
        c.loads_for(c.SMALLEST_LOAD * 4)
    assert c.loads_for(c.SMALLEST_LOAD * 4.01)[-1] == pytest.approx(c.SMALLEST_LOAD * 4.01)


# maximum-load search

def test_a_search_within_tolerance_gives_the_lower_load():
    low = 58.9e-15
    assert c.judge_bracket('Y', 1, low, low * (1 + 0.99 * c.BISECTION_TOLERANCE)) == pytest.approx(0.0589)


def test_a_search_that_runs_out_of_steps_fails():
    low = 58.9e-15
    with pytest.raises(c.CharacterisationError, match='ran out of steps'):
        c.judge_bracket('Y', 1, low, low * (1 + 1.01 * c.BISECTION_TOLERANCE))


def test_a_search_with_no_coarse_load_past_the_target_fails():
    with pytest.raises(c.CharacterisationError, match='no coarse load'):
        c.judge_bracket('Y', 0, 0.5e-12, 0)


def test_a_search_past_the_target_at_the_first_load_fails():
    with pytest.raises(c.CharacterisationError, match='already exceeds'):
        c.judge_bracket('Y', 1, 0, 2e-15)


def test_a_missing_or_garbled_search_result_fails():
    with pytest.raises(c.CharacterisationError, match='RO printed no result'):
        c.read_range('bracket Y 1 5.89e-14 5.90e-14\n', ['Y', 'RO'])
    with pytest.raises(c.CharacterisationError, match='garbled'):
        c.read_range('bracket Y 1 5.89e-14 nan-ish\n', ['Y'])


# pins and leakage

def pins_log(cell, drop=None):
    lines = [f'leakage {k} -1e-11 -2e-12' for k in range(2 ** len(cell.inputs))]
    for pin_index, pin in enumerate(cell.inputs):
        others = [p for p in cell.inputs if p != pin]
        quiet = cell.quiet_states(pin)
        for side_index, side in enumerate(cell.states(others)):
            for slew_index in range(len(c.SLEWS)):
                if side not in quiet and slew_index != c.CAPACITANCE_SLEW:
                    continue
                for rising in (1, 0):
                    sign = -1 if rising else 1
                    lines.append(f'pin {pin_index} {side_index} {slew_index} {rising} {sign * 5.4e-15} -3e-15 1e-17')
    if drop is not None:
        del lines[drop]
    return '\n'.join(lines) + '\n'


def test_pins_give_charge_over_swing_and_leakage():
    cell = stage()
    leakage, pins = c.read_pins(cell, CORNER, pins_log(cell))
    assert leakage[0]['power'] == pytest.approx(1.2e-11 * 1.8)
    at_slew = [r for r in pins['A'] if r['slew_index'] == c.CAPACITANCE_SLEW]
    assert len(at_slew) == 4 and all(r['charge_rise'] == pytest.approx(5.4e-15) for r in at_slew)
    assert [r['quiet'] for r in at_slew] == [True, False, False, False]


def test_an_input_charge_of_the_wrong_sign_fails():
    cell = stage()
    log = pins_log(cell).replace('pin 0 0 2 1 -5.4e-15', 'pin 0 0 2 1 5.4e-15', 1)
    with pytest.raises(c.CharacterisationError, match='not a load'):
        c.read_pins(cell, CORNER, log)


def test_a_missing_pin_run_fails():
    cell = stage()
    with pytest.raises(c.CharacterisationError, match='no input run of RI'):
        c.read_pins(cell, CORNER, pins_log(cell, drop=-1))


def test_a_missing_leakage_state_fails():
    cell = stage()
    with pytest.raises(c.CharacterisationError, match='leakage missing'):
        c.read_pins(cell, CORNER, pins_log(cell, drop=3))


def test_a_garbled_pin_line_fails():
    cell = stage()
    with pytest.raises(ngspice.SimulationError, match='garbled pin line'):
        c.read_pins(cell, CORNER, pins_log(cell).replace('-3e-15', '-3e-1S', 1))


# delay tables

def table_log(arcs, loads, margin=0.0):
    lines = []
    for a, arc in enumerate(arcs):
        for s, _ in enumerate(arc['states']):
            for i in range(len(c.SLEWS)):
                for j in range(len(loads[arc['output']])):
                    for rises in (1, 0):
                        level = 1.8 - margin if rises else margin
                        lines.append(f'point {a} {s} {i} {j} {rises} {1e-10 * (1 + s)} 5e-11 {level} -1e-14 0')
    return '\n'.join(lines) + '\n'


def leakage_of(cell):
    return [{'state': state, 'power': 2e-11} for state in cell.states()]


def test_tables_fill_every_state_and_point():
    cell = stage()
    arcs = cell.arcs()
    loads = {o: c.loads_for(0.059) for o in cell.outputs}
    maxima = {o: 0.059 for o in cell.outputs}
    tables = c.read_tables(cell, CORNER, arcs, loads, maxima, leakage_of(cell), [table_log(arcs, loads)])
    point = tables[0][1][3][2]
    assert point['rise']['delay'] == pytest.approx(2e-10)
    assert point['rise']['energy'] < point['fall']['energy']


def test_an_incomplete_table_fails():
    cell = stage()
    arcs = cell.arcs()
    loads = {o: c.loads_for(0.059) for o in cell.outputs}
    maxima = {o: 0.059 for o in cell.outputs}
    log = table_log(arcs, loads).splitlines()
    with pytest.raises(c.CharacterisationError, match='incomplete'):
        c.read_tables(cell, CORNER, arcs, loads, maxima, leakage_of(cell), ['\n'.join(log[:-1])])


@pytest.mark.parametrize('margin, settled', [(0.035, True), (0.037, False)])
def test_an_output_must_settle_within_two_percent_of_its_rail(margin, settled):
    cell = stage()
    arcs = cell.arcs()
    loads = {o: c.loads_for(0.059) for o in cell.outputs}
    maxima = {o: 0.059 for o in cell.outputs}
    logs = [table_log(arcs, loads, margin=margin)]
    if settled:
        c.read_tables(cell, CORNER, arcs, loads, maxima, leakage_of(cell), logs)
    else:
        with pytest.raises(c.CharacterisationError, match='not settled'):
            c.read_tables(cell, CORNER, arcs, loads, maxima, leakage_of(cell), logs)


def test_sessions_split_their_units_evenly():
    assert c.split(list(range(9)), 2) == [[0, 2, 4, 6, 8], [1, 3, 5, 7]]
    assert c.split([1], 4) == [[1]]


# ngspice runs

def test_an_ngspice_error_fails_the_session(tmp_path):
    deck = '* no such cell\nX1 a b missing_cell\n.control\nop\n.endc\n.end\n'
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / 'run')


def test_ngspice_missing_from_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match='not on PATH'):
        ngspice.run('* empty\n.end\n', tmp_path / 'run')


def test_a_kit_that_is_not_installed_fails(monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(CASES / 'nokit'))
    with pytest.raises(ngspice.SimulationError, match='missing'):
        ngspice.model_library()
    monkeypatch.delenv('PDK_ROOT')
    with pytest.raises(ngspice.SimulationError, match='PDK_ROOT is not set'):
        ngspice.model_library()


def test_records_refuse_a_garbled_line():
    assert ngspice.records('point 1 2.5e-10\nother 3\n', 'point') == [[1.0, 2.5e-10]]
    with pytest.raises(ngspice.SimulationError, match='garbled'):
        ngspice.records('point 1 x\n', 'point')


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(c.CharacterisationError, match='unknown corner ff_100C_1v95'):
        c.characterise(['ub_dlystage_1'], ['ff_100C_1v95'], tmp_path, 1)


def test_a_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(c, 'ROOT', tmp_path)
    with pytest.raises(c.CharacterisationError, match='ub_dlystage_1.spice is missing'):
        c.characterise(['ub_dlystage_1'], None, tmp_path / 'build', 1)


def test_corners_come_from_the_limits():
    found = c.corners()
    assert {name: (k['process'], k['vdd'], k['temp']) for name, k in found.items()} == {
        'tt_025C_1v80': ('tt', 1.8, 25), 'ss_100C_1v60': ('ss', 1.6, 100)}


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / 'limits.toml'
    limits.write_text('kind = "cells"\n')
    with pytest.raises(c.CharacterisationError, match='names no corner'):
        c.corners(limits)


# liberty writer

def entry():
    cell = stage()
    arcs = cell.arcs()
    loads = {o: c.loads_for(0.059) for o in cell.outputs}
    maxima = {o: 0.059 for o in cell.outputs}
    leakage, pins = c.read_pins(cell, CORNER, pins_log(cell))
    tables = c.read_tables(cell, CORNER, arcs, loads, maxima, leakage, [table_log(arcs, loads)])
    for arc, arc_tables in zip(arcs, tables):
        arc['tables'] = arc_tables
    return {'cell': cell.name, 'corner': CORNER, 'area': cell.area, 'inputs': cell.inputs,
            'outputs': cell.outputs, 'functions': cell.functions, 'slews': c.SLEWS, 'arcs': arcs,
            'leakage': leakage, 'pins': pins, 'max_capacitance': maxima, 'loads': loads}


def point(delay):
    return {'rise': {'delay': delay, 'slew': delay / 2, 'energy': delay * 1e-5}}


@pytest.mark.parametrize('delays', [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_the_slowest_side_state_is_taken_in_either_order(delays):
    states = [[[point(d)]] for d in delays]
    chosen = liberty.slowest(states, 0, 0, 'rise')
    assert chosen == point(3e-10)['rise']


def test_the_written_library_reads_back_in_liberty_units(tmp_path):
    text = str(liberty.library(CORNER, [entry()]))
    library = parse_liberty(text)
    cell = library.get_group('cell', 'ub_dlystage_1')
    assert float(cell['area']) == pytest.approx(21.2704)
    assert cell.get_groups('leakage_power')[0]['value'] == pytest.approx(1.2e-11 * 1.8 * 1e9)
    pin_a = cell.get_group('pin', 'A')
    assert float(pin_a['rise_capacitance']) == pytest.approx(5.4e-15 / 1.8 * 1e12, rel=1e-4)
    timing = next(t for t in cell.get_group('pin', 'Y').get_groups('timing') if t['related_pin'] == 'A')
    values = timing.get_group('cell_rise').get_array('values')
    assert values.shape == (7, 7)
    assert values[0][0] == pytest.approx(0.2)


def test_a_missing_or_garbled_measurement_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match='missing'):
        liberty.read(tmp_path / 'ub_dlystage_1.json')
    garbled = tmp_path / 'garbled.json'
    garbled.write_text('{"cell": "ub_dlystage_1", ')
    with pytest.raises(liberty.LibertyError, match='cannot be read'):
        liberty.read(garbled)
    partial = tmp_path / 'partial.json'
    partial.write_text(json.dumps({k: v for k, v in entry().items() if k != 'leakage'}))
    with pytest.raises(liberty.LibertyError, match='has no leakage'):
        liberty.read(partial)


def test_a_table_short_of_its_index_fails(tmp_path):
    raw = entry()
    raw['loads']['Y'].append(0.08)
    path = tmp_path / 'raw.json'
    path.write_text(json.dumps(raw))
    with pytest.raises(liberty.LibertyError, match='does not fill'):
        liberty.read(path)


def test_an_index_that_does_not_rise_fails(tmp_path):
    raw = entry()
    raw['slews'] = raw['slews'][:5] + [raw['slews'][4], raw['slews'][6]]
    path = tmp_path / 'raw.json'
    path.write_text(json.dumps(raw))
    with pytest.raises(liberty.LibertyError, match='does not rise'):
        liberty.read(path)


def test_an_entry_of_another_corner_fails():
    ss = {'name': 'ss_100C_1v60', 'process': 'ss', 'vdd': 1.6, 'temp': 100}
    with pytest.raises(liberty.LibertyError, match='characterised at tt_025C_1v80'):
        liberty.library(ss, [entry()])
