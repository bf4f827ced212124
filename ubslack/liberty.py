import json
import math
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .cellview import when
from .characterise import CAPACITANCE_SLEW, MAX_TRANSITION

LIBRARY = 'ubslack'
DELAY_TEMPLATE = 'delay_7x7'
OUTPUT_POWER_TEMPLATE = 'power_outputs_7x7'
INPUT_POWER_TEMPLATE = 'power_inputs_7'

NANO = 1e9
PICO = 1e12


class LibertyError(Exception):
    pass


def fixed(value):
    if not math.isfinite(value):
        raise LibertyError(f'value {value} is not finite')
    return f'{value:.7f}'


def row(values):
    return EscapedString(', '.join(fixed(v) for v in values))


def table(kind, template, index_1, index_2, values):
    group = Group(kind, args=[template])
    group.attributes.append(Attribute('index_1', [row(index_1)]))
    if index_2 is not None:
        group.attributes.append(Attribute('index_2', [row(index_2)]))
        group.attributes.append(Attribute('values', [row(line) for line in values]))
    else:
        group.attributes.append(Attribute('values', [row(values)]))
    return group


def slowest(states, i, j, direction):
    best = None
    for tables in states:
        point = tables[i][j][direction]
        if best is None or point['delay'] > best['delay']:
            best = point
    if best is None:
        raise LibertyError('an arc has no side state to choose from')
    return best


def read(path):
    if not Path(path).exists():
        raise LibertyError(f'{path} is missing; run the characteriser first')
    try:
        entry = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f'{path} cannot be read: {error}') from None
    for key in ('cell', 'corner', 'area', 'inputs', 'outputs', 'functions', 'slews', 'loads', 'max_capacitance',
                'leakage', 'pins', 'arcs'):
        if key not in entry:
            raise LibertyError(f'{path} has no {key}')
    slews = entry['slews']
    for arc in entry['arcs']:
        loads = entry['loads'][arc['output']]
        if 'tables' not in arc:
            raise LibertyError(f'{path}: arc {arc["output"]} from {arc["input"]} has no tables')
        for tables in arc['tables']:
            if len(tables) != len(slews) or any(len(line) != len(loads) for line in tables):
                raise LibertyError(f'{path}: arc {arc["output"]} from {arc["input"]} does not fill its '
                                   f'{len(slews)} by {len(loads)} table')
    for index in [slews] + list(entry['loads'].values()):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f'{path}: index {index} does not rise')
    return entry


def header(corner):
    name = corner['name']
    library = Group('library', args=[f'{LIBRARY}__{name}'])
    attributes = [
        ('technology', ['cmos']),
        ('delay_model', 'table_lookup'),
        ('time_unit', EscapedString('1ns')),
        ('voltage_unit', EscapedString('1V')),
        ('current_unit', EscapedString('1mA')),
        ('leakage_power_unit', EscapedString('1nW')),
        ('pulling_resistance_unit', EscapedString('1kohm')),
        ('capacitive_load_unit', [1, 'pf']),
        ('nom_process', 1),
        ('nom_temperature', corner['temp']),
        ('nom_voltage', corner['vdd']),
        ('default_operating_conditions', name),
        ('input_threshold_pct_rise', 50),
        ('input_threshold_pct_fall', 50),
        ('output_threshold_pct_rise', 50),
        ('output_threshold_pct_fall', 50),
        ('slew_lower_threshold_pct_rise', 20),
        ('slew_lower_threshold_pct_fall', 20),
        ('slew_upper_threshold_pct_rise', 80),
        ('slew_upper_threshold_pct_fall', 80),
        ('slew_derate_from_library', 1),
        ('default_max_transition', MAX_TRANSITION),
        ('default_cell_leakage_power', 0),
        ('default_fanout_load', 1),
        ('default_inout_pin_cap', 0),
        ('default_input_pin_cap', 0),
        ('default_output_pin_cap', 0),
        ('voltage_map', ['VPWR', corner['vdd']]),
        ('voltage_map', ['VPB', corner['vdd']]),
        ('voltage_map', ['VGND', 0]),
        ('voltage_map', ['VNB', 0]),
    ]
    library.attributes = [Attribute(key, value) for key, value in attributes]

    conditions = Group('operating_conditions', args=[name])
    conditions.attributes = [Attribute('process', 1), Attribute('temperature', corner['temp']),
                             Attribute('voltage', corner['vdd']),
                             Attribute('tree_type', EscapedString('balanced_tree'))]
    library.groups.append(conditions)

    placeholder = [row(range(1, 8))]
    delay = Group('lu_table_template', args=[DELAY_TEMPLATE])
    delay.attributes = [Attribute('variable_1', 'input_net_transition'),
                        Attribute('variable_2', 'total_output_net_capacitance'),
                        Attribute('index_1', placeholder), Attribute('index_2', placeholder)]
    outputs = Group('power_lut_template', args=[OUTPUT_POWER_TEMPLATE])
    outputs.attributes = [Attribute('variable_1', 'input_transition_time'),
                          Attribute('variable_2', 'total_output_net_capacitance'),
                          Attribute('index_1', placeholder), Attribute('index_2', placeholder)]
    inputs = Group('power_lut_template', args=[INPUT_POWER_TEMPLATE])
    inputs.attributes = [Attribute('variable_1', 'input_transition_time'), Attribute('index_1', placeholder)]
    library.groups += [delay, outputs, inputs]
    return library


def supply_pins():
    pins = []
    for name, kind, bias in (('VGND', 'primary_ground', 'VNB'), ('VNB', 'pwell', None),
                             ('VPB', 'nwell', None), ('VPWR', 'primary_power', 'VPB')):
        group = Group('pg_pin', args=[name])
        group.attributes = [Attribute('pg_type', kind), Attribute('voltage_name', name)]
        if bias:
            group.attributes.append(Attribute('related_bias_pin', EscapedString(bias)))
        else:
            group.attributes.append(Attribute('physical_connection', 'device_layer'))
        pins.append(group)
    return pins


def input_pin(entry, pin):
    vdd = entry['corner']['vdd']
    runs = entry['pins'][pin]
    chosen = [r for r in runs if r['slew_index'] == CAPACITANCE_SLEW]
    if not chosen:
        raise LibertyError(f'{entry["cell"]}: no capacitance run for {pin}')
    rise = sum(r['charge_rise'] for r in chosen) / len(chosen) / vdd * PICO
    fall = sum(r['charge_fall'] for r in chosen) / len(chosen) / vdd * PICO

    group = Group('pin', args=[pin])
    group.attributes = [Attribute('direction', 'input'),
                        Attribute('capacitance', fixed(0.5 * (rise + fall))),
                        Attribute('rise_capacitance', fixed(rise)),
                        Attribute('fall_capacitance', fixed(fall)),
                        Attribute('max_transition', MAX_TRANSITION),
                        Attribute('related_power_pin', EscapedString('VPWR')),
                        Attribute('related_ground_pin', EscapedString('VGND'))]

    quiet = [r for r in runs if r['quiet']]
    if quiet:
        slews = entry['slews']
        rise_power, fall_power = [], []
        for index in range(len(slews)):
            at_slew = [r for r in quiet if r['slew_index'] == index]
            if not at_slew:
                raise LibertyError(f'{entry["cell"]}: no quiet run of {pin} at slew {slews[index]} ns')
            rise_power.append(sum(r['energy_rise'] for r in at_slew) / len(at_slew) * PICO)
            fall_power.append(sum(r['energy_fall'] for r in at_slew) / len(at_slew) * PICO)
        power = Group('internal_power')
        power.groups = [table('rise_power', INPUT_POWER_TEMPLATE, slews, None, rise_power),
                        table('fall_power', INPUT_POWER_TEMPLATE, slews, None, fall_power)]
        group.groups.append(power)
    return group


def arc_tables(entry, arc):
    slews = entry['slews']
    loads = entry['loads'][arc['output']]
    picked = {}
    for direction in ('rise', 'fall'):
        picked[direction] = [[slowest(arc['tables'], i, j, direction) for j in range(len(loads))]
                             for i in range(len(slews))]

    timing = Group('timing')
    timing.attributes = [Attribute('related_pin', EscapedString(arc['input'])),
                         Attribute('timing_sense', arc['sense']),
                         Attribute('timing_type', 'combinational')]
    power = Group('internal_power')
    power.attributes = [Attribute('related_pin', EscapedString(arc['input']))]
    for direction in ('rise', 'fall'):
        points = picked[direction]
        delays = [[p['delay'] * NANO for p in line] for line in points]
        slew_values = [[p['slew'] * NANO for p in line] for line in points]
        energies = [[p['energy'] * PICO for p in line] for line in points]
        timing.groups.append(table(f'cell_{direction}', DELAY_TEMPLATE, slews, loads, delays))
        timing.groups.append(table(f'{direction}_transition', DELAY_TEMPLATE, slews, loads, slew_values))
        power.groups.append(table(f'{direction}_power', OUTPUT_POWER_TEMPLATE, slews, loads, energies))
    return timing, power


def output_pin(entry, pin):
    group = Group('pin', args=[pin])
    group.attributes = [Attribute('direction', 'output'),
                        Attribute('function', EscapedString(entry['functions'][pin])),
                        Attribute('max_capacitance', fixed(entry['loads'][pin][-1])),
                        Attribute('max_transition', MAX_TRANSITION),
                        Attribute('related_power_pin', EscapedString('VPWR')),
                        Attribute('related_ground_pin', EscapedString('VGND'))]
    for arc in entry['arcs']:
        if arc['output'] == pin:
            timing, power = arc_tables(entry, arc)
            group.groups += [timing, power]
    return group


def cell_group(entry):
    group = Group('cell', args=[entry['cell']])
    leakage = [state['power'] * NANO for state in entry['leakage']]
    group.attributes = [Attribute('area', entry['area']),
                        Attribute('cell_leakage_power', fixed(sum(leakage) / len(leakage)))]
    for state, value in zip(entry['leakage'], leakage):
        item = Group('leakage_power')
        item.attributes = [Attribute('value', fixed(value)), Attribute('when', EscapedString(when(state['state'])))]
        group.groups.append(item)
    group.groups += supply_pins()
    group.groups += [input_pin(entry, pin) for pin in entry['inputs']]
    group.groups += [output_pin(entry, pin) for pin in entry['outputs']]
    return group


def library(corner, entries):
    group = header(corner)
    for entry in entries:
        if entry['corner']['name'] != corner['name']:
            raise LibertyError(f'{entry["cell"]} was characterised at {entry["corner"]["name"]}, '
                               f'not {corner["name"]}')
        group.groups.append(cell_group(entry))
    return group


def write_all(build, corners, cells):
    written = []
    for name, corner in corners.items():
        entries = [read(Path(build) / 'characterise' / name / f'{cell}.json') for cell in cells]
        path = Path(build) / 'lib' / f'{LIBRARY}__{name}.lib'
        path.parent.mkdir(parents=True, exist_ok=True)
        note = f'/* generated by python -m ubslack.characterise from {", ".join(cells)} at {name} */\n'
        path.write_text(note + str(library(corner, entries)) + '\n')
        written.append(path)
    return written
