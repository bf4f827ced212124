import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ubslack import characterise, ngspice
from ubslack.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[2]
CELL = 'ub_dlystage_1'
CORNER = characterise.corners()['tt_025C_1v80']
BUILT_LIBERTY = ROOT / 'build' / 'lib' / 'ubslack__tt_025C_1v80.lib'
EXTRACTED = ROOT / 'build' / 'extracted' / f'{CELL}.spice'
EPSILON_0 = 8.854e-12

# oxide and overlap of the kit's combined models (nshort_model and phighvt_model, bin 1)
DEVICES = {
    'sky130_fd_pr__nfet_01v8': {'toxe': 4.148e-9, 'overlap': 2.449068e-10},
    'sky130_fd_pr__pfet_01v8_hvt': {'toxe': 4.23e-9, 'overlap': 5.93202e-11},
}
EPSROX = 3.9


@pytest.fixture(scope='module')
def cell():
    if not BUILT_LIBERTY.exists():
        pytest.fail(f'{BUILT_LIBERTY} is missing; run make liberty first')
    library = parse_liberty(BUILT_LIBERTY.read_text())
    return library.get_group('cell', CELL)


def timing(cell, output, related):
    groups = [t for t in cell.get_group('pin', output).get_groups('timing') if t['related_pin'] == related]
    assert len(groups) == 1
    return groups[0]


def power(cell, output, related):
    groups = [p for p in cell.get_group('pin', output).get_groups('internal_power') if p['related_pin'] == related]
    assert len(groups) == 1
    return groups[0]


# pin capacitance against gate area

def gate_capacitance(pin):
    _, devices = read_subckt(ROOT / 'cells' / f'{CELL}.spice', CELL)
    total = 0.0
    for device in devices:
        if device['gate'] != pin:
            continue
        model = DEVICES[device['model']]
        width, length = device['w'] * 1e-6, device['l'] * 1e-6
        oxide = EPSROX * EPSILON_0 / model['toxe']
        total += width * length * oxide + 2 * width * model['overlap']
    return total


def test_hand_calculation_of_one_gate():
    oxide = EPSROX * EPSILON_0 / 4.148e-9
    assert oxide == pytest.approx(8.325e-3, rel=1e-3)
    channel = 0.42e-6 * 0.15e-6 * oxide
    overlaps = 2 * 0.42e-6 * 2.449068e-10
    assert channel + overlaps == pytest.approx(0.730e-15, rel=2e-3)


@pytest.mark.parametrize('pin', ['A', 'T', 'RI'])
def test_pin_capacitance_against_gate_area(cell, pin):
    # the hand figure counts the whole oxide over the whole swing and leaves out the wiring,
    # which pull the ratio either way; a factor of two lands outside the band
    liberty = float(cell.get_group('pin', pin)['capacitance']) * 1e-12
    hand = gate_capacitance(pin)
    assert 0.8 < liberty / hand < 1.6, f'{pin}: Liberty {liberty * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF'


# leakage and energy against a plain deck

def leakage_states(cell):
    found = {}
    for item in cell.get_groups('leakage_power'):
        found[str(item['when']).strip('"')] = float(item['value']) * 1e-9
    least = min(found, key=found.get)
    greatest = max(found, key=found.get)
    return found, least, greatest


def levels(condition):
    state = {}
    for term in condition.split('&'):
        state[term.lstrip('!')] = 0 if term.startswith('!') else 1
    return state


def plain_deck(least, greatest, slew, load, window):
    vdd = CORNER['vdd']
    lines = [f'* {CELL} leakage and energy'] + ngspice.header(CORNER, [EXTRACTED])
    for name, condition in (('low', least), ('high', greatest)):
        state = levels(condition)
        lines.append(f'Vpwr_{name} pwr_{name} 0 {vdd}')
        lines.append(f'Vpb_{name} pb_{name} 0 {vdd}')
        pins = ' '.join(f'pwr_{name}' if state[p] else '0' for p in ('A', 'T', 'RI'))
        lines.append(f'X{name} {pins} 0 0 pb_{name} pwr_{name} y_{name} ro_{name} {CELL}')

    # Y rises as A falls with T high and RI low
    ramp = slew / 0.6
    lines += [f'Vpwr_edge pwr_edge 0 {vdd}', f'Vpb_edge pb_edge 0 {vdd}',
              f'Va a 0 pwl(0 {vdd} 0.1n {vdd} {0.1 + ramp}n 0)',
              f'Xedge a pwr_edge 0 0 0 pb_edge pwr_edge y_edge ro_edge {CELL}',
              f'Cload y_edge 0 {load}p',
              '.control', 'set num_threads=1', 'op',
              'echo "leak $&i(vpwr_low) $&i(vpb_low) $&i(vpwr_high) $&i(vpb_high) $&i(vpwr_edge) $&i(vpb_edge)"',
              f'tran 2p {0.1 + window}n',
              f'meas tran supply_pwr integ i(vpwr_edge) from=0.1n to={0.1 + window}n',
              f'meas tran supply_pb integ i(vpb_edge) from=0.1n to={0.1 + window}n',
              'echo "edge $&supply_pwr $&supply_pb"', '.endc', '.end']
    return '\n'.join(lines) + '\n'


@pytest.fixture(scope='module')
def plain_run(cell, tmp_path_factory):
    found, least, greatest = leakage_states(cell)
    table = power(cell, 'Y', 'A').get_group('rise_power')
    slew = table.get_array('index_1')[0][0]
    load = table.get_array('index_2')[0][0]
    window = 3.0
    log = ngspice.run(plain_deck(least, greatest, slew, load, window), tmp_path_factory.mktemp('plain'))
    (leak,) = ngspice.records(log, 'leak')
    (edge,) = ngspice.records(log, 'edge')
    return {'found': found, 'least': least, 'greatest': greatest, 'leak': leak, 'edge': edge,
            'load': load * 1e-12, 'window': window * 1e-9}


def test_leakage_against_a_plain_op(plain_run):
    vdd = CORNER['vdd']
    found, least, greatest = plain_run['found'], plain_run['least'], plain_run['greatest']
    low = -(plain_run['leak'][0] + plain_run['leak'][1]) * vdd
    high = -(plain_run['leak'][2] + plain_run['leak'][3]) * vdd
    assert low == pytest.approx(found[least], rel=0.02)
    assert high == pytest.approx(found[greatest], rel=0.02)

    # the two states must differ, or a swapped state would go unseen
    assert high > 1.5 * low


def test_energy_against_a_plain_transient(cell, plain_run):
    vdd = CORNER['vdd']
    leak = -(plain_run['leak'][4] + plain_run['leak'][5]) * vdd
    supplied = -(plain_run['edge'][0] + plain_run['edge'][1]) * vdd
    energy = supplied - leak * plain_run['window'] - plain_run['load'] * vdd ** 2
    group = power(cell, 'Y', 'A')
    rise = group.get_group('rise_power').get_array('values')[0][0] * 1e-12
    fall = group.get_group('fall_power').get_array('values')[0][0] * 1e-12
    assert rise == pytest.approx(energy, rel=0.05)

    # the edges must differ, or a swapped edge would go unseen
    assert not math.isclose(fall, energy, rel_tol=0.2)


# maximum load against the slew tables

@pytest.mark.parametrize('output, related', [('Y', 'A'), ('RO', 'RI')])
def test_maximum_load_gives_the_maximum_transition(cell, output, related):
    pin = cell.get_group('pin', output)
    group = timing(cell, output, related)
    loads = group.get_group('rise_transition').get_array('index_2')[0]
    assert loads[-1] == pytest.approx(float(pin['max_capacitance']), rel=1e-4)
    slowest = max(group.get_group(f'{edge}_transition').get_array('values')[-1][-1] for edge in ('rise', 'fall'))
    assert slowest == pytest.approx(characterise.MAX_TRANSITION, rel=0.05)


def test_the_maximum_load_search_stops_after_its_count():
    log = (ROOT / 'build' / 'characterise' / CORNER['name'] / CELL / 'first' / 'ngspice.log').read_text()
    for output in ('Y', 'RO'):
        steps = re.findall(rf'^bisect {output} ', log, re.M)
        assert len(steps) == characterise.BISECTION_STEPS
