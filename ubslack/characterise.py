import argparse
import json
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cellview, ngspice
from .cellview import when

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / 'signoff' / 'ubslack.limits.toml'

# input slews in ns, 20% to 80%, and the kit's ramp of 0% to 100% over slew / 0.6
SLEWS = [round(0.01 * 150 ** (k / 6), 7) for k in range(7)]
RAMP_PER_SLEW = 1 / 0.6
MAX_TRANSITION = 1.5
SMALLEST_LOAD = 0.0005
LOAD_POINTS = 7

# coarse loads in pF for the maximum-load search, then a fixed count of halvings
COARSE_LOADS = [0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5]
BISECTION_STEPS = 8
BISECTION_TOLERANCE = 0.01

START = 0.1
PIN_SETTLE = 1.0
CAPACITANCE_SLEW = 2
SETTLED_FRACTION = 0.02


class CharacterisationError(Exception):
    pass


def corners(path=LIMITS):
    with open(path, 'rb') as handle:
        found = tomllib.load(handle).get('corner', [])
    if not found:
        raise CharacterisationError(f'{path} names no corner')
    return {c['name']: c for c in found}


def number(value):
    return f'{value:.6g}'


def ns(value):
    return f'{value * 1e-9:.6g}'


def loads_for(max_load):
    if max_load <= SMALLEST_LOAD * 4:
        raise CharacterisationError(f'maximum load {max_load} pF leaves no table range above {SMALLEST_LOAD} pF')
    ratio = (max_load / SMALLEST_LOAD) ** (1 / (LOAD_POINTS - 1))
    loads = [round(SMALLEST_LOAD * ratio ** k, 7) for k in range(LOAD_POINTS - 1)]
    return loads + [round(max_load, 7)]


def settle_for(load, max_load):
    return 1.5 + 7.5 * load / max_load


def step_for(load, max_load):
    return 5e-3 * (1 + 9 * load / max_load)


class Deck:
    def __init__(self, cell, corner, title):
        self.cell = cell
        self.corner = corner
        self.vdd = corner['vdd']
        self.lines = [f'* {cell.name} {corner["name"]} {title}']
        self.lines += ngspice.header(corner, [ROOT / 'build' / 'extracted' / f'{cell.name}.spice'])
        self.lines.append(f'Vpwr vpwr 0 {self.vdd}')
        self.lines.append(f'Vpb vpb 0 {self.vdd}')
        for pin in cell.inputs:
            self.lines.append(f'V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)')
        nodes = {'VGND': '0', 'VNB': '0', 'VPB': 'vpb', 'VPWR': 'vpwr'}
        self.lines.append('Xdut ' + ' '.join(nodes.get(p, p.lower()) for p in cell.ports) + f' {cell.name}')
        for output in cell.outputs:
            self.lines.append(f'Cload_{output.lower()} {output.lower()} 0 0')
        self.lines += ['.control', 'set num_threads=1']

    def load(self, output, value):
        for other in self.cell.outputs:
            self.lines.append(f'alter cload_{other.lower()} {number(value * 1e-12) if other == output else 0}')

    def hold(self, state):
        for pin, level in state.items():
            value = self.vdd if level else 0
            self.lines.append(f'alter @v{pin.lower()}[pwl] = [ 0 {value} 1 {value} ]')

    def edge(self, pin, rising, ramp):
        before, after = (0, self.vdd) if rising else (self.vdd, 0)
        points = f'0 {before} {ns(START)} {before} {ns(START + ramp)} {after}'
        self.lines.append(f'alter @v{pin.lower()}[pwl] = [ {points} ]')

    def transient(self, step, window):
        self.lines.append(f'tran {ns(step)} {ns(START + window + 0.01)}')

    def measure_delay(self, pin, rising, output, output_rises):
        half, low, high = 0.5 * self.vdd, 0.2 * self.vdd, 0.8 * self.vdd
        edge = 'rise' if output_rises else 'fall'
        self.lines.append(f'meas tran delay trig v({pin.lower()}) val={half} {"rise" if rising else "fall"}=1 '
                          f'targ v({output.lower()}) val={half} {edge}=1')
        start, end = (low, high) if output_rises else (high, low)
        self.lines.append(f'meas tran slew trig v({output.lower()}) val={start} {edge}=1 '
                          f'targ v({output.lower()}) val={end} {edge}=1')

    def measure_supply(self, window, output=None):
        begin, end = ns(START), ns(START + window)
        self.lines.append(f'meas tran charge_pwr integ i(vpwr) from={begin} to={end}')
        self.lines.append(f'meas tran charge_pb integ i(vpb) from={begin} to={end}')
        if output:
            self.lines.append(f'meas tran settled find v({output.lower()}) at={end}')

    def echo(self, tag, labels, names):
        values = ' '.join(f'$&{name}' for name in names)
        self.lines.append(f'echo "{tag} {" ".join(str(x) for x in labels)} {values}"')

        # ngspice keeps every plot, and a session slows as they pile up
        self.lines.append('destroy all')

    def text(self):
        return '\n'.join(self.lines + ['quit', '.endc', '.end']) + '\n'


def supply_energy(vdd, window, charge_pwr, charge_pb, static):
    return -(charge_pwr + charge_pb) * vdd - static * window * 1e-9


def static_power(leakage, state):
    for entry in leakage:
        if entry['state'] == state:
            return entry['power']
    raise CharacterisationError(f'no leakage figure for state {when(state)}')


def range_lines(deck, cell, arcs):
    ramp = MAX_TRANSITION * RAMP_PER_SLEW
    window = ramp + 10.0
    target = MAX_TRANSITION * 1e-9
    for output in cell.outputs:
        arc = next(a for a in arcs if a['output'] == output)
        load_name = f'cload_{output.lower()}'
        deck.load(output, 0)
        deck.hold({p: 0 for p in cell.inputs})
        deck.hold(arc['states'][0])

        # coarse sweep up to the first load past the target, then halving in log; shell
        # variables carry the search because vectors stay behind in each transient's plot
        deck.lines += ['set found = 0', 'set low = 0', 'set high = 0']
        deck.lines.append('foreach load ' + ' '.join(number(c * 1e-12) for c in COARSE_LOADS))
        deck.lines.append('if $found = 0')
        deck.lines.append(f'alter {load_name} $load')
        slowest_edge_lines(deck, arc, ramp, window)
        deck.lines += [f'if worst > {target}', 'set found = 1', 'set high = $load', 'else',
                       'set low = $load', 'end']
        deck.echo('coarse', [output, '$load', '$first'], ['worst'])
        deck.lines += ['end', 'end']

        deck.lines += ['if $found = 1', 'if $low > 0', f'repeat {BISECTION_STEPS}',
                       'let middle = sqrt($low * $high)', 'set middle = "$&middle"',
                       f'alter {load_name} $middle']
        slowest_edge_lines(deck, arc, ramp, window)
        deck.lines += [f'if worst > {target}', 'set high = $middle', 'else', 'set low = $middle', 'end']
        deck.echo('bisect', [output, '$middle', '$first'], ['worst'])
        deck.lines += ['end', 'end', 'end']
        deck.lines.append(f'echo "bracket {output} $found $low $high"')
        deck.load(output, 0)


def slowest_edge_lines(deck, arc, ramp, window):
    positive = arc['sense'] == 'positive_unate'
    for rising in (True, False):
        deck.edge(arc['input'], rising, ramp)
        deck.transient(0.02, window)
        deck.measure_delay(arc['input'], rising, arc['output'], rising == positive)
        if rising:
            deck.lines.append('set first = "$&slew"')
    deck.lines += ['let worst = slew', 'if $first > worst', 'let worst = $first', 'end']


def read_range(log, outputs):
    brackets = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ['bracket']:
            continue
        try:
            flag, low, high = (float(w) for w in words[2:])
        except ValueError:
            raise CharacterisationError(f'garbled line in the maximum-load search: {line.strip()}') from None
        brackets[words[1]] = (flag, low, high)
    found = {}
    for output in outputs:
        if output not in brackets:
            raise CharacterisationError(f'maximum-load search for {output} printed no result')
        found[output] = judge_bracket(output, *brackets[output])
    return found


def judge_bracket(output, flag, low, high):
    if flag != 1:
        raise CharacterisationError(
            f'{output}: no coarse load up to {COARSE_LOADS[-1]} pF gives a {MAX_TRANSITION} ns slew')
    if low <= 0:
        raise CharacterisationError(
            f'{output}: the smallest coarse load {COARSE_LOADS[0]} pF already exceeds a {MAX_TRANSITION} ns slew')
    if high / low - 1 > BISECTION_TOLERANCE:
        raise CharacterisationError(
            f'{output}: the maximum-load search ran out of steps with {low * 1e12:.4g} to {high * 1e12:.4g} pF '
            f'still apart by more than {BISECTION_TOLERANCE:.0%}')
    return low * 1e12


def pins_lines(deck, cell):
    for index, state in enumerate(cell.states()):
        deck.hold(state)
        deck.lines += ['op', 'let leak_pwr = vpwr#branch', 'let leak_pb = vpb#branch']
        deck.echo('leakage', [index], ['leak_pwr', 'leak_pb'])

    for pin_index, pin in enumerate(cell.inputs):
        others = [p for p in cell.inputs if p != pin]
        quiet = cell.quiet_states(pin)
        for side_index, side in enumerate(cell.states(others)):
            deck.hold(side)
            for slew_index, slew in enumerate(SLEWS):
                if side not in quiet and slew_index != CAPACITANCE_SLEW:
                    continue
                ramp = slew * RAMP_PER_SLEW
                window = ramp + PIN_SETTLE
                for rising in (True, False):
                    deck.edge(pin, rising, ramp)
                    deck.transient(min(0.005, ramp / 4), window)
                    deck.lines.append(f'meas tran charge_in integ i(v{pin.lower()}) from={ns(START)} '
                                      f'to={ns(START + window)}')
                    deck.measure_supply(window)
                    deck.echo('pin', [pin_index, side_index, slew_index, int(rising)],
                              ['charge_in', 'charge_pwr', 'charge_pb'])


def first_deck(cell, corner, arcs):
    deck = Deck(cell, corner, 'leakage, input pins and maximum load')
    pins_lines(deck, cell)
    range_lines(deck, cell, arcs)
    return deck


def read_pins(cell, corner, log):
    vdd = corner['vdd']
    states = list(cell.states())
    leakage = [None] * len(states)
    for record in ngspice.records(log, 'leakage'):
        if len(record) != 3:
            raise CharacterisationError(f'leakage line has {len(record)} fields')
        index = int(record[0])
        leakage[index] = {'state': states[index], 'power': -(record[1] + record[2]) * vdd}
    if any(entry is None for entry in leakage):
        raise CharacterisationError(f'{cell.name}: leakage missing for some input states')

    found = {}
    for record in ngspice.records(log, 'pin'):
        if len(record) != 7:
            raise CharacterisationError(f'pin line has {len(record)} fields')
        pin_index, side_index, slew_index, rising = (int(x) for x in record[:4])
        pin = cell.inputs[pin_index]
        side = list(cell.states([p for p in cell.inputs if p != pin]))[side_index]
        window = SLEWS[slew_index] * RAMP_PER_SLEW + PIN_SETTLE
        static = static_power(leakage, {**side, pin: rising})
        charge = -record[4] if rising else record[4]
        if charge <= 0:
            raise CharacterisationError(f'{cell.name}: input {pin} {"rise" if rising else "fall"} at {when(side)} '
                                        f'drew a charge of {charge:.3g} C, which is not a load')
        found[(pin, side_index, slew_index, rising)] = {
            'charge': charge, 'energy': supply_energy(vdd, window, record[5], record[6], static)}

    pins = {pin: [] for pin in cell.inputs}
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        quiet_states = cell.quiet_states(pin)
        for side_index, side in enumerate(cell.states(others)):
            quiet = side in quiet_states
            for slew_index in range(len(SLEWS)):
                if not quiet and slew_index != CAPACITANCE_SLEW:
                    continue
                runs = [found.get((pin, side_index, slew_index, rising)) for rising in (1, 0)]
                if None in runs:
                    raise CharacterisationError(f'{cell.name}: no input run of {pin} at {when(side)}, '
                                                f'slew {SLEWS[slew_index]} ns')
                pins[pin].append({'state': side, 'slew_index': slew_index, 'quiet': quiet,
                                  'charge_rise': runs[0]['charge'], 'charge_fall': runs[1]['charge'],
                                  'energy_rise': runs[0]['energy'], 'energy_fall': runs[1]['energy']})
    return leakage, pins


def table_deck(cell, corner, arcs, units, loads, maxima):
    deck = Deck(cell, corner, 'delay tables')
    for arc_index, state_index in units:
        arc = arcs[arc_index]
        output = arc['output']
        positive = arc['sense'] == 'positive_unate'
        deck.hold({p: 0 for p in cell.inputs})
        deck.hold(arc['states'][state_index])
        for j, load in enumerate(loads[output]):
            deck.load(output, load)
            for i, slew in enumerate(SLEWS):
                ramp = slew * RAMP_PER_SLEW
                window = ramp + settle_for(load, maxima[output])
                for rising in (True, False):
                    deck.edge(arc['input'], rising, ramp)
                    deck.transient(step_for(load, maxima[output]), window)
                    deck.measure_delay(arc['input'], rising, output, rising == positive)
                    deck.measure_supply(window, output)
                    deck.echo('point', [arc_index, state_index, i, j, int(rising == positive)],
                              ['delay', 'slew', 'settled', 'charge_pwr', 'charge_pb'])
    return deck


def read_tables(cell, corner, arcs, loads, maxima, leakage, logs):
    vdd = corner['vdd']
    tables = [[[[{} for _ in loads[arc['output']]] for _ in SLEWS] for _ in arc['states']] for arc in arcs]
    for log in logs:
        for record in ngspice.records(log, 'point'):
            if len(record) != 10:
                raise CharacterisationError(f'point line has {len(record)} fields')
            arc_index, state_index, i, j, output_rises = (int(x) for x in record[:5])
            delay, slew, settled, charge_pwr, charge_pb = record[5:]
            arc = arcs[arc_index]
            load, max_load = loads[arc['output']][j], maxima[arc['output']]
            direction = 'rise' if output_rises else 'fall'
            if (settled if output_rises else vdd - settled) < vdd * (1 - SETTLED_FRACTION):
                raise CharacterisationError(
                    f'{cell.name} {arc["output"]} from {arc["input"]}: output {direction} not settled at slew '
                    f'{SLEWS[i]} ns, load {load} pF')
            window = SLEWS[i] * RAMP_PER_SLEW + settle_for(load, max_load)
            input_high = int(output_rises == (arc['sense'] == 'positive_unate'))
            static = static_power(leakage, {**arc['states'][state_index], arc['input']: input_high})
            energy = supply_energy(vdd, window, charge_pwr, charge_pb, static)
            if output_rises:
                energy -= load * 1e-12 * vdd ** 2
            tables[arc_index][state_index][i][j][direction] = {'delay': delay, 'slew': slew, 'energy': energy}
    for arc, states in zip(arcs, tables):
        for state, table in zip(arc['states'], states):
            if any(len(point) != 2 for line in table for point in line):
                raise CharacterisationError(f'{cell.name} {arc["output"]} from {arc["input"]}: '
                                            f'table of state {when(state)} is incomplete')
    return tables


def split(units, count):
    return [units[k::count] for k in range(count) if units[k::count]]


class Session:
    def __init__(self, deck, folder):
        self.deck = deck
        self.folder = folder
        self.seconds = None

    def run(self):
        start = time.monotonic()
        log = ngspice.run(self.deck.text(), self.folder)
        self.seconds = time.monotonic() - start
        return log


def run_all(sessions, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(session.run) for session in sessions]
        return [future.result() for future in futures]


def characterise(cell_names, corner_names, build, jobs):
    all_corners = corners()
    unknown = set(corner_names or []) - set(all_corners)
    if unknown:
        raise CharacterisationError(f'unknown corner {", ".join(sorted(unknown))}')
    chosen = [all_corners[name] for name in (corner_names or all_corners)]
    cells = [cellview.load(name) for name in cell_names]
    for cell in cells:
        netlist = ROOT / 'build' / 'extracted' / f'{cell.name}.spice'
        if not netlist.exists():
            raise CharacterisationError(f'{netlist} is missing; run `make extract` first')

    work = build / 'characterise'
    jobs_each = max(1, jobs // (len(cells) * len(chosen)))
    entries = []
    for cell in cells:
        for corner in chosen:
            entries.append({'cell': cell.name, 'corner': corner, 'area': cell.area, 'inputs': cell.inputs,
                            'outputs': cell.outputs, 'functions': cell.functions, 'slews': SLEWS,
                            'arcs': cell.arcs()})
    cell_of = {cell.name: cell for cell in cells}

    first = [Session(first_deck(cell_of[e['cell']], e['corner'], e['arcs']),
                     work / e['corner']['name'] / e['cell'] / 'first') for e in entries]
    for entry, log in zip(entries, run_all(first, jobs)):
        cell = cell_of[entry['cell']]
        entry['leakage'], entry['pins'] = read_pins(cell, entry['corner'], log)
        entry['max_capacitance'] = read_range(log, cell.outputs)
        entry['loads'] = {output: loads_for(value) for output, value in entry['max_capacitance'].items()}

    second = []
    for entry in entries:
        cell = cell_of[entry['cell']]
        units = [(a, s) for a, arc in enumerate(entry['arcs']) for s in range(len(arc['states']))]
        for k, part in enumerate(split(units, jobs_each)):
            deck = table_deck(cell, entry['corner'], entry['arcs'], part, entry['loads'], entry['max_capacitance'])
            second.append((entry, Session(deck, work / entry['corner']['name'] / entry['cell'] / f'tables{k}')))
    logs = run_all([session for _, session in second], jobs)
    for entry in entries:
        own = [log for (owner, _), log in zip(second, logs) if owner is entry]
        tables = read_tables(cell_of[entry['cell']], entry['corner'], entry['arcs'], entry['loads'],
                             entry['max_capacitance'], entry['leakage'], own)
        for arc, arc_tables in zip(entry['arcs'], tables):
            arc['tables'] = arc_tables

    for entry in entries:
        path = work / entry['corner']['name'] / f'{entry["cell"]}.json'
        path.write_text(json.dumps(entry, indent=1) + '\n')
    return first + [session for _, session in second]


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.characterise')
    parser.add_argument('cells', nargs='*')
    parser.add_argument('--corner', action='append')
    parser.add_argument('--build', default=str(ROOT / 'build'))
    parser.add_argument('--jobs', type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument('--liberty-only', action='store_true')
    args = parser.parse_args()

    from . import liberty
    build = Path(args.build)
    cells = args.cells
    if not cells:
        # the combinational characteriser takes the cells whose recipe gives their functions;
        # a sequential cell's Liberty model is built apart from it
        for path in sorted((ROOT / 'cells').glob('*.toml')):
            if 'function' in cellview.recipe(path.stem):
                cells.append(path.stem)
            else:
                print(f'{path.stem}: its recipe has no [function], so it is not characterised here')
    try:
        if not args.liberty_only:
            sessions = characterise(cells, args.corner, build, args.jobs)
            for session in sessions:
                print(f'{session.folder.relative_to(build)}: {session.seconds:.0f} s')
            busy = sum(s.seconds for s in sessions)
            print(f'characterise: {len(sessions)} ngspice sessions, {busy:.0f} s of simulation '
                  f'on {args.jobs} jobs')
        for path in liberty.write_all(build, corners(), cells):
            print(f'wrote {path}')
    except (CharacterisationError, ngspice.SimulationError, cellview.CellError, liberty.LibertyError) as error:
        sys.exit(f'characterise: {error}')


if __name__ == '__main__':
    main()
