import argparse
import math
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from ubslack import benchlog, characterise, ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / 'benches' / 'dfrtp_compare.sp'
CELL = ROOT / 'cells' / 'ub_tms_1.spice'
CORNER = 'tt_025C_1v80'
KIT = Path('sky130A') / 'libs.ref' / 'sky130_fd_sc_hd'
KIT_LIBERTY = KIT / 'lib' / f'sky130_fd_sc_hd__{CORNER}.lib'
KIT_NETLIST = KIT / 'spice' / 'sky130_fd_sc_hd.spice'
FLOP = 'sky130_fd_sc_hd__dfrtp_1'

# the middle of the kit's 7 by 7 clock-to-Q tables and of its 3 by 3 setup tables
POINT = 3
SETUP_POINT = 1
SETUP_SIZE = 3
RESOLUTION_PS = 1.0

CELLS = ['tms', 'ff']
EDGES = ['rise', 'fall']
STATES = [(data, level) for data in (0, 1) for level in (0, 1)]
RAIL_FRACTION = 0.1


class CompareError(Exception):
    pass


def kit_path(relative):
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise CompareError('PDK_ROOT is not set, so the kit cannot be found')
    path = Path(root) / relative
    if not path.is_file():
        raise CompareError(f'{path} is missing')
    return path


def closing_brace(text, opening):
    depth = 0
    for at in range(opening, len(text)):
        if text[at] == '{':
            depth += 1
        elif text[at] == '}':
            depth -= 1
            if depth == 0:
                return at
    raise CompareError(f'a group of {FLOP} never closes')


def kit_library(path):
    # The header and the one cell parse in well under a second, where the whole library takes several.
    text = path.read_text()
    first = text.find('cell (')
    start = text.find(f'cell ("{FLOP}")')
    if first < 0 or start < 0:
        raise CompareError(f'{path} has no cell {FLOP}')
    end = closing_brace(text, text.index('{', start))
    return parse_liberty(text[:first] + text[start:end + 1] + '\n}\n')


def number(group, name):
    if name not in group:
        raise CompareError(f'the kit Liberty gives no {name}')
    return float(group[name])


def same(first, second):
    # the kit rounds the same index differently in its timing and its power tables
    return math.isclose(first, second, rel_tol=1e-5)


def unquote(value):
    return str(getattr(value, 'value', value)).strip('"')


def one(groups, what):
    if len(groups) != 1:
        raise CompareError(f'the kit Liberty has {len(groups)} {what}, not one')
    return groups[0]


def kit_figures(library, corner):
    vdd = corner['vdd']
    if number(library, 'nom_voltage') != vdd or number(library, 'nom_temperature') != corner['temp']:
        raise CompareError(f'the kit Liberty is not characterised at {corner["name"]}')

    # 20% to 80% of a straight ramp, times the derate, is the table's slew
    lower = number(library, 'slew_lower_threshold_pct_rise')
    upper = number(library, 'slew_upper_threshold_pct_rise')
    if (lower, upper) != (number(library, 'slew_lower_threshold_pct_fall'), number(library, 'slew_upper_threshold_pct_fall')):
        raise CompareError('the kit Liberty has other slew thresholds for falling edges')
    for name in ('input_threshold_pct_rise', 'input_threshold_pct_fall', 'output_threshold_pct_rise', 'output_threshold_pct_fall'):
        if number(library, name) != 50:
            raise CompareError(f'the kit Liberty has {name} {number(library, name)}, and the deck measures at 50%')
    ramp_per_slew = number(library, 'slew_derate_from_library') * 100 / (upper - lower)

    cell = library.get_group('cell', FLOP)
    output = cell.get_group('pin', 'Q')
    clock = one([t for t in output.get_groups('timing') if unquote(t['timing_type']) == 'rising_edge'], 'clock-to-Q arcs')
    rise = clock.get_group('cell_rise')
    slew = rise.get_array('index_1')[0][POINT]
    load = rise.get_array('index_2')[0][POINT]
    figures = {'slew': slew, 'load': load, 'ramp': slew * ramp_per_slew}
    for edge in ('rise', 'fall'):
        table = clock.get_group(f'cell_{edge}')
        if not same(table.get_array('index_1')[0][POINT], slew) or not same(table.get_array('index_2')[0][POINT], load):
            raise CompareError(f'the cell_{edge} table of {FLOP} has other indices')
        figures[f'{edge}_ps'] = table.get_array('values')[POINT][POINT] * 1000

    # leakage with CK low and RESET_B high, in the four states of D and Q
    leaks = {unquote(item['when']): float(item['value']) for item in cell.get_groups('leakage_power')}
    wanted = [f'RESET_B&!CLK&{"" if data else "!"}D&{"" if level else "!"}Q' for data, level in STATES]
    missing = [state for state in wanted if state not in leaks]
    if missing:
        raise CompareError(f'the kit Liberty gives no leakage for {", ".join(missing)}')
    figures['leakage_pw'] = sum(leaks[state] for state in wanted) / len(wanted) * 1000

    # energy per cycle, summed as a power tool sums it
    def internal(pin, related=None):
        groups = [p for p in cell.get_group('pin', pin).get_groups('internal_power')
                  if related is None or unquote(p['related_pin']) == related]
        group = one(groups, f'internal power groups on {pin}')
        energy = 0.0
        for edge in ('rise_power', 'fall_power'):
            table = group.get_group(edge)
            values = table.get_array('values')
            if not same(table.get_array('index_1')[0][POINT], slew):
                raise CompareError(f'the {edge} table of {pin} has other slews')
            if len(values) == 1:
                energy += values[0][POINT]
                continue
            if not same(table.get_array('index_2')[0][POINT], load):
                raise CompareError(f'the {edge} table of {pin} has other loads')
            energy += values[POINT][POINT]
        return energy * 1000

    figures['idle_energy_fj'] = internal('CLK')
    figures['toggle_energy_fj'] = (figures['idle_energy_fj'] + internal('D') / 2 + internal('Q', 'CLK') / 2
                                   + load * 1e-12 * vdd ** 2 / 2 * 1e15)

    figures.update(kit_setup(library))
    figures['setup_ck_ramp'] = figures['setup_ck_slew'] * ramp_per_slew
    figures['setup_d_ramp'] = figures['setup_d_slew'] * ramp_per_slew
    return figures


def kit_setup(library):
    cell = one(library.get_groups('cell', FLOP), f'cells {FLOP}')
    data = one(cell.get_groups('pin', 'D'), 'pins D')
    arc = one([t for t in data.get_groups('timing') if unquote(t['timing_type']) == 'setup_rising'], 'setup arcs of D')
    if unquote(arc['related_pin']) != 'CLK':
        raise CompareError(f'the setup of D is related to {unquote(arc["related_pin"])}, not CLK')

    # the kit's own criterion for a setup violation, a push-out of clock-to-Q
    if 'violation_delay_degrade_pct' not in arc:
        raise CompareError('the setup arc of D gives no violation_delay_degrade_pct')
    figures = {'degrade': float(arc['violation_delay_degrade_pct']) / 100}

    for edge in EDGES:
        table = one(arc.get_groups(f'{edge}_constraint'), f'{edge}_constraint tables of D')
        template = one(library.get_groups('lu_table_template', unquote(table.args[0])), f'templates {table.args[0]}')
        variables = [unquote(template[name]) if name in template else None for name in ('variable_1', 'variable_2')]
        if variables != ['related_pin_transition', 'constrained_pin_transition']:
            raise CompareError(f'the {edge}_constraint table of D is indexed by {variables}')
        values = table.get_array('values')
        slews = [table.get_array(index)[0] for index in ('index_1', 'index_2')]
        if values.shape != (SETUP_SIZE, SETUP_SIZE) or any(len(s) != SETUP_SIZE for s in slews):
            raise CompareError(f'the {edge}_constraint table of D is {values.shape}, not {SETUP_SIZE} by {SETUP_SIZE}')
        ck_slew, d_slew = (s[SETUP_POINT] for s in slews)
        if edge == EDGES[0]:
            figures.update(setup_ck_slew=ck_slew, setup_d_slew=d_slew)
        elif not same(ck_slew, figures['setup_ck_slew']) or not same(d_slew, figures['setup_d_slew']):
            raise CompareError(f'the {edge}_constraint table of D has other slews')
        figures[f'setup_{edge}_ps'] = values[SETUP_POINT][SETUP_POINT] * 1000
    return figures


def deck_text(corner, kit):
    lines = DECK.read_text().splitlines()
    header = ngspice.header(corner, [CELL, kit_path(KIT_NETLIST)])
    header.append(f'.param vdd = {corner["vdd"]} ramp = {kit["ramp"]:.6g}n load = {kit["load"]:.6g}p')
    header.append(f'.param setup_ck_ramp = {kit["setup_ck_ramp"]:.6g}n setup_d_ramp = {kit["setup_d_ramp"]:.6g}n '
                  f'degrade = {kit["degrade"]:.6g}')
    return '\n'.join(lines[:1] + header + lines[1:]) + '\n'


def simulated(log, vdd):
    names = [f'{cell}_{activity}{turn}_{what}' for cell in CELLS for activity in ('idle', 'toggle')
             for turn in (1, 2) for what in ('leakage_pw', 'd_v', 'q_v')]
    names += [f'{cell}_{what}' for cell in CELLS
              for what in ('idle_energy_fj', 'toggle_energy_fj', 'rise_ps', 'fall_ps', 'idle_q_peak_v')]
    names += ['tms_idle_err_peak_v', 'tms_toggle_err_peak_v', 'period_ns', 'cycles']
    found = benchlog.figures(log, names, 'the deck\'s output')

    def logic(value, name):
        if value <= RAIL_FRACTION * vdd:
            return 0
        if value >= (1 - RAIL_FRACTION) * vdd:
            return 1
        raise CompareError(f'{name} is {value:.3g} V, near neither rail')

    for cell in CELLS:
        leaks = {}
        for activity in ('idle', 'toggle'):
            for turn in (1, 2):
                prefix = f'{cell}_{activity}{turn}'
                state = (logic(found[f'{prefix}_d_v'], f'{prefix}_d_v'), logic(found[f'{prefix}_q_v'], f'{prefix}_q_v'))
                leaks[state] = found[f'{prefix}_leakage_pw']
        if sorted(leaks) != STATES:
            raise CompareError(f'the leakage runs of {cell} covered the states {sorted(leaks)} of D and Q, not all four')
        found[f'{cell}_leakage_pw'] = sum(leaks.values()) / len(leaks)
        if logic(found[f'{cell}_idle_q_peak_v'], f'{cell}_idle_q_peak_v') != 0:
            raise CompareError(f'Q of the idle {cell} cell moved')
    for activity in ('idle', 'toggle'):
        if logic(found[f'tms_{activity}_err_peak_v'], f'tms_{activity}_err_peak_v') != 0:
            raise CompareError(f'ERR of the {activity} ub_tms_1 fired, though D moved outside the window')
    return found


def setup_time(trials, degrade, name):
    if len(trials) < 3:
        raise CompareError(f'the deck gives {len(trials)} setup trials for {name}, too few to bisect')
    if any(len(trial) != 3 or trial[1] not in (0, 1) for trial in trials):
        raise CompareError(f'a setup trial of {name} is garbled')
    (longest, taken, reference), (shortest, _, _) = trials[:2]
    if not taken or reference <= 0:
        raise CompareError(f'{name} did not take D with the long setup of {longest:g} ps')

    # the deck judges each trial the same way to steer its bisection
    limit = (1 + degrade) * reference
    verdicts = [(setup, bool(taken) and delay <= limit) for setup, taken, delay in trials]
    passed = [setup for setup, good in verdicts if good]
    failed = [setup for setup, good in verdicts if not good]
    if shortest not in failed:
        raise CompareError(f'{name} took D within the criterion with the short setup of {shortest:g} ps')
    setup, latest = min(passed), max(failed)
    if latest >= setup:
        raise CompareError(f'{name} failed at a setup of {latest:g} ps but passed at {setup:g} ps')
    if setup - latest > RESOLUTION_PS:
        raise CompareError(f'the setup of {name} is bracketed to {setup - latest:.3g} ps, not {RESOLUTION_PS:g} ps')
    return setup, reference


def setups(log, degrade):
    found = {}
    for cell in CELLS:
        for edge in EDGES:
            name = f'setup_{cell}_{edge}'
            setup, reference = setup_time(ngspice.records(log, name), degrade, name)
            found[f'{cell}_setup_{edge}_ps'] = setup
            found[f'{cell}_overhead_{edge}_ps'] = setup + reference
    return found


def table(found, kit, corner):
    rows = [('clock-to-Q, Q rising (ps)', 'rise_ps'), ('clock-to-Q, Q falling (ps)', 'fall_ps'),
            ('leakage (pW)', 'leakage_pw'), ('energy per cycle, D idle (fJ)', 'idle_energy_fj'),
            ('energy per cycle, D toggling (fJ)', 'toggle_energy_fj'),
            ('setup, D rising (ps)', 'setup_rise_ps'), ('setup, D falling (ps)', 'setup_fall_ps'),
            ('sequencing overhead, D rising (ps)', 'overhead_rise_ps'),
            ('sequencing overhead, D falling (ps)', 'overhead_fall_ps')]
    lines = [f'{corner["name"]}, CK slew {kit["slew"] * 1000:.1f} ps (20% to 80%), Q load {kit["load"] * 1000:.2f} fF, '
             f'clock period {found["period_ns"]:g} ns, energy over {found["cycles"]:g} cycles, ub_tms_1 in FDM',
             '',
             '| figure | ub_tms_1 | dfrtp_1 | ub_tms_1 / dfrtp_1 | dfrtp_1, kit Liberty |',
             '|---|---|---|---|---|']
    for label, name in rows:
        tms, flop = found[f'tms_{name}'], found[f'ff_{name}']
        liberty = f'{kit[name]:.1f}' if name in kit else ''
        lines.append(f'| {label} | {tms:.1f} | {flop:.1f} | {tms / flop:.2f} | {liberty} |')
    lines += ['', 'The kit Liberty\'s energy is the internal energy of CLK each cycle, and with D toggling also half the '
              'rise and fall energies of D and Q and half of CV2 for the load.',
              '',
              f'Setup and sequencing overhead are at a CK slew of {kit["setup_ck_slew"] * 1000:.0f} ps and a D slew of '
              f'{kit["setup_d_slew"] * 1000:.0f} ps, the middle of the kit\'s setup tables. Setup is the latest D edge '
              f'for which clock-to-Q stays within {kit["degrade"] * 100:g}% of its value with a long setup, the kit '
              'Liberty\'s violation_delay_degrade_pct, and the overhead adds that long-setup clock-to-Q, '
              'with Q following D.']
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser(description='Compare ub_tms_1 with the kit\'s sky130_fd_sc_hd__dfrtp_1 in ngspice at tt.')
    parser.add_argument('--folder', default=ROOT / 'build' / 'dfrtp_compare', type=Path, help='where the deck and its log go')
    arguments = parser.parse_args()

    try:
        corner = characterise.corners()[CORNER]
        kit = kit_figures(kit_library(kit_path(KIT_LIBERTY)), corner)
        log = ngspice.run(deck_text(corner, kit), arguments.folder)
        found = simulated(log, corner['vdd']) | setups(log, kit['degrade'])
    except (CompareError, ngspice.SimulationError, benchlog.BenchLogError, characterise.CharacterisationError) as error:
        sys.exit(f'dfrtp_compare: {error}')
    print(table(found, kit, corner))


if __name__ == '__main__':
    main()
