import re
from pathlib import Path

import pytest

from ubslack import characterise, ngspice
from ubslack.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[1]
CELL = 'ub_tms_1'
SCHEMATIC = ROOT / 'cells' / f'{CELL}.spice'
CORNER = characterise.corners()['ss_100C_1v60']
VDD = CORNER['vdd']

# networks and keepers of each node
INTA_DEVICES = ['MIA1', 'MIA2', 'MIA3', 'MIA4', 'MIA5', 'MIA6', 'MKA3', 'MKA4', 'MKA5', 'MKA6', 'MKA7']
INTB_DEVICES = ['MIB1', 'MIB2', 'MIB3', 'MIB4', 'MIB5', 'MIB6', 'MKB3', 'MKB4', 'MKB5', 'MKB6', 'MKB7']
ERRN_DEVICES = ['ME1', 'ME2', 'ME3', 'ME4', 'ME5', 'ME6', 'ME7', 'ME8', 'MR3', 'MR4']

# Each case turns one network on against its node's keeper, with the keeper's gate at the rail that
# holds the node's old level, and names the forward inverter whose trip point the node must cross.
CASES = {
    'inta_pulled_low': {
        'node': 'inta', 'falls': True, 'inverter': ('MKA1', 'MKA2'),
        'devices': INTA_DEVICES,
        'levels': {'ckd': 1, 'M': 0, 'dn': 1, 'intab': 0},
    },
    'inta_pulled_high': {
        'node': 'inta', 'falls': False, 'inverter': ('MKA1', 'MKA2'),
        'devices': INTA_DEVICES,
        'levels': {'ckd': 0, 'M': 1, 'dn': 0, 'intab': 1},
    },
    'intb_pulled_low': {
        'node': 'intb', 'falls': True, 'inverter': ('MKB1', 'MKB2'),
        'devices': INTB_DEVICES,
        'levels': {'ckb': 1, 'mb': 1, 'dn': 0, 'intbb': 0},
    },
    'intb_pulled_high': {
        'node': 'intb', 'falls': False, 'inverter': ('MKB1', 'MKB2'),
        'devices': INTB_DEVICES,
        'levels': {'ckb': 0, 'mb': 1, 'dn': 0, 'intbb': 1},
    },
    'errn_discharged': {
        'node': 'errn', 'falls': True, 'inverter': ('MR1', 'MR2'),
        'devices': ERRN_DEVICES,
        'levels': {'mb': 1, 'intab': 1, 'intb': 1, 'M': 0, 'inta': 0, 'intbb': 0, 'RN_ERR': 1, 'ERR': 0},
    },
    'errn_precharged': {
        'node': 'errn', 'falls': False, 'inverter': ('MR1', 'MR2'),
        'devices': ERRN_DEVICES,
        'levels': {'mb': 1, 'intab': 1, 'intb': 1, 'M': 0, 'inta': 0, 'intbb': 0, 'RN_ERR': 0, 'ERR': 1},
    },
}

RAILS = {'VGND': '0', 'VNB': '0', 'VPWR': 'vdd', 'VPB': 'vdd'}


class WritabilityError(Exception):
    pass


def schematic_devices(path=SCHEMATIC):
    _, devices = read_subckt(path, CELL)
    return {device['name']: device for device in devices}


def device_line(device, prefix, nets):
    def net(name):
        if name in RAILS:
            return RAILS[name]
        return nets.get(name, f'{prefix}_{name}')
    return (f'X{prefix}_{device["name"]} {net(device["drain"])} {net(device["gate"])} {net(device["source"])} '
            f'{net(device["bulk"])} {device["model"]} w={device["w"]} l={device["l"]}')


def case_lines(name, case, devices):
    missing = [d for d in list(case['devices']) + list(case['inverter']) if d not in devices]
    if missing:
        raise WritabilityError(f'{name}: the schematic has no device {", ".join(missing)}')
    lines = []
    nets = {}
    for net, level in case['levels'].items():
        nets[net] = f'{name}_{net}'
        lines.append(f'V{name}_{net} {name}_{net} 0 {VDD * level}')
    nets[case['node']] = f'{name}_node'
    lines += [device_line(devices[d], name, nets) for d in case['devices']]

    # the forward inverter on its own, swept for its trip point
    inverter = {case['node']: f'{name}_sweep', **{n: f'{name}_sweep_out' for n in ('intab', 'intbb', 'ERR')}}
    lines += [device_line(devices[d], f'{name}_trip', inverter) for d in case['inverter']]
    lines.append(f'V{name}_sweep {name}_sweep 0 0')
    return lines


def deck(devices, cases):
    lines = ['writability of the keeper nodes', *ngspice.header(CORNER, []), f'Vdd vdd 0 {VDD}']
    for name, case in cases.items():
        lines += case_lines(name, case, devices)
    lines += ['.control', 'set num_threads=1', 'op']
    lines += [f'print v({name}_node)' for name in cases]
    for name in cases:
        lines += [f'dc V{name}_sweep 0 {VDD} 0.001',
                  f'meas dc trip_{name} when v({name}_sweep_out)=v({name}_sweep)']
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def read_levels(log, cases):
    found = {}
    for name in cases:
        node = [line for line in log.splitlines() if re.match(rf'\s*v\({name}_node\)\s*=', line)]
        trip = [line for line in log.splitlines() if re.match(rf'\s*trip_{name}\s*=', line)]
        if len(node) != 1 or len(trip) != 1:
            raise WritabilityError(f'{name}: ngspice printed {len(node)} node levels and {len(trip)} trip points')
        try:
            found[name] = (float(node[0].split('=')[1]), float(trip[0].split('=')[1].split()[0]))
        except (IndexError, ValueError):
            raise WritabilityError(f'{name}: garbled output: {node[0].strip()} / {trip[0].strip()}') from None
    return found


@pytest.fixture(scope='module')
def levels(tmp_path_factory):
    log = ngspice.run(deck(schematic_devices(), CASES), tmp_path_factory.mktemp('writability'))
    return read_levels(log, CASES)


@pytest.mark.parametrize('name', list(CASES))
def test_writer_crosses_the_trip_point(levels, name):
    node, trip = levels[name]
    if CASES[name]['falls']:
        assert node < trip, f'{name}: node at {node:.3f} V, trip point {trip:.3f} V'
    else:
        assert node > trip, f'{name}: node at {node:.3f} V, trip point {trip:.3f} V'


# one point against a hand estimate

def estimate_deck(devices):
    # the keeper pfet of INTA in saturation, and the two series nfets that pull INTA low at 50 mV
    keeper, through_dn, through_ck = devices['MKA7'], devices['MIA2'], devices['MIA3']
    return '\n'.join([
        'saturation currents of INTA keeper and writer', *ngspice.header(CORNER, []),
        f'Vdd vdd 0 {VDD}',
        f'Xkeeper 0 0 vdd vdd {keeper["model"]} w={keeper["w"]} l={keeper["l"]}',
        'Vsmall small 0 0.05',
        f'Xdn small vdd middle 0 {through_dn["model"]} w={through_dn["w"]} l={through_dn["l"]}',
        f'Xck middle vdd 0 0 {through_ck["model"]} w={through_ck["w"]} l={through_ck["l"]}',
        '.control', 'set num_threads=1', 'op',
        'print -i(vdd)', 'print -i(vsmall)', '.endc', '.end']) + '\n'


def test_inta_level_against_a_hand_estimate(levels, tmp_path):
    # The writer stack works in its linear region, so the node settles where the keeper's saturation
    # current meets the stack's conductance. A keeper or writer twice as strong moves the node by a
    # factor of 2, which a 30% band tells apart.
    log = ngspice.run(estimate_deck(schematic_devices()), tmp_path)
    currents = [float(line.split('=')[1]) for line in log.splitlines() if line.strip().startswith('-i(')]
    assert len(currents) == 2, log[-500:]
    keeper_current, writer_current = currents
    estimate = keeper_current / (writer_current / 0.05)
    node, _ = levels['inta_pulled_low']
    assert abs(node - estimate) <= 0.3 * estimate, f'node {node:.3f} V, estimate {estimate:.3f} V'


# inputs that must fail

def test_case_naming_a_device_the_schematic_lacks():
    case = dict(CASES['inta_pulled_low'], devices=['MIA1', 'MNONE'])
    with pytest.raises(WritabilityError, match='no device MNONE'):
        case_lines('broken', case, schematic_devices())


@pytest.mark.parametrize('log', ['', 'v(inta_pulled_low_node) = 0.1\n',
                                 'v(inta_pulled_low_node) = low\ntrip_inta_pulled_low = 0.7\n'])
def test_missing_or_garbled_output(log):
    with pytest.raises(WritabilityError):
        read_levels(log, {'inta_pulled_low': CASES['inta_pulled_low']})
