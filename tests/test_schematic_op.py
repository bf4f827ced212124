import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
CELL = 'ub_dlystage_1'
SCHEMATIC = ROOT / 'cells' / f'{CELL}.spice'
TRUTH = CASES / f'{CELL}.truth'
NARROW_NFET = CASES / 'narrow_nfet_01v8.spice'
MODELS = (Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A' / 'libs.tech' / 'combined'
          / 'sky130.lib.spice')

CORNERS = {
    'tt_025C_1v80': ('tt', 1.80, 25),
    'ss_100C_1v60': ('ss', 1.60, 100),
}

RAIL_MARGIN = 0.10
INPUTS = ('T', 'A', 'RI')
OUTPUTS = ('Y', 'RO')


def read_truth(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or tuple(rows[0]) != INPUTS + OUTPUTS:
        raise ValueError(f'{path}: header is not {" ".join(INPUTS + OUTPUTS)}')
    table = {}
    for row in rows[1:]:
        if len(row) != len(INPUTS + OUTPUTS) or any(bit not in '01' for bit in row):
            raise ValueError(f'{path}: garbled row {" ".join(row)}')
        state = ''.join(row[:len(INPUTS)])
        if state in table:
            raise ValueError(f'{path}: state {state} given twice')
        table[state] = dict(zip(OUTPUTS, (int(bit) for bit in row[len(INPUTS):])))
    if len(table) != 2 ** len(INPUTS):
        raise ValueError(f'{path}: {len(table)} of {2 ** len(INPUTS)} states')
    return table


def probe(output, state):
    return f'{output.lower()}_{state}'


def cell_body(table):
    lines = []
    for state in table:
        level = dict(zip(INPUTS, ('vpwr' if bit == '1' else '0' for bit in state)))
        lines.append(f'X{state} {level["A"]} {level["T"]} {level["RI"]} 0 0 vpwr vpwr '
                     f'{probe("Y", state)} {probe("RO", state)} {CELL}')
    return lines


def write_deck(path, corner, includes, body, probes):
    process, vdd, temp = CORNERS[corner]
    lines = [f'* {path.stem} {corner}',
             f'.lib "{MODELS}" {process}',
             *(f'.include "{include}"' for include in includes),
             f'.temp {temp}',
             f'Vsupply vpwr 0 {vdd}',
             *body,
             '.control',
             'set num_threads=1',
             'op',
             'print ' + ' '.join(f'v({name})' for name in probes),
             '.endc',
             '.end']
    path.write_text('\n'.join(lines) + '\n')


def read_op(returncode, output, probes):
    problems = []
    if returncode != 0:
        problems.append(f'ngspice exited with {returncode}')
    for line in output.splitlines():
        lowered = line.lower()
        if 'could not find a valid modelname' in lowered or 'error' in lowered:
            problems.append(line.strip())
    values = {}
    for name in probes:
        found = re.findall(rf'^v\({re.escape(name)}\)\s*=\s*(\S+)\s*$', output, re.M)
        if len(found) != 1:
            problems.append(f'{len(found)} values printed for v({name})')
            continue
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f'v({name}) = {found[0]} is not a number')
            continue
        values[name] = value
    return values, problems


def rail_misses(values, table, vdd):
    misses = []
    for state, levels in table.items():
        for output, level in levels.items():
            name = probe(output, state)
            rail = vdd if level else 0.0
            if name not in values:
                misses.append(f'T A RI = {" ".join(state)}: {output} not measured')
            elif abs(values[name] - rail) > RAIL_MARGIN * vdd:
                misses.append(f'T A RI = {" ".join(state)}: {output} = {values[name]:.3f} V, '
                              f'expected {rail:.2f} V')
    return misses


def run_op(deck):
    ngspice = shutil.which('ngspice')
    if ngspice is None:
        return 127, 'error: ngspice not found on PATH'
    result = subprocess.run([ngspice, '-b', deck.name], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def missing_inputs(*paths):
    return [f'error: {path} is missing' for path in paths if not Path(path).is_file()]


@pytest.fixture(scope='module')
def truth():
    return read_truth(TRUTH)


@pytest.fixture(scope='module')
def sessions(tmp_path_factory, truth):
    folder = tmp_path_factory.mktemp('schematic_op')
    cell_probes = [probe(output, state) for state in truth for output in OUTPUTS]
    runs = {}
    for corner in CORNERS:
        deck = folder / f'{CELL}_{corner}.sp'
        write_deck(deck, corner, [SCHEMATIC], cell_body(truth), cell_probes)
        runs[corner] = (deck, cell_probes, missing_inputs(MODELS, SCHEMATIC))
    deck = folder / 'narrow_nfet_ss_100C_1v60.sp'
    write_deck(deck, 'ss_100C_1v60', [NARROW_NFET],
               ['Xnarrow 0 0 0 vpwr vpwr out narrow_inverter'], ['out'])
    runs['narrow_nfet'] = (deck, ['out'], missing_inputs(MODELS, NARROW_NFET))

    # run the sessions side by side, since loading the models takes most of each run
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        done = {key: pool.submit(run_op, deck) for key, (deck, _, _) in runs.items()}
        results = {}
        for key, (deck, probes, absent) in runs.items():
            returncode, output = done[key].result()
            values, problems = read_op(returncode, output, probes)
            results[key] = (values, absent + problems, output)
    return results


@pytest.mark.parametrize('corner', CORNERS)
def test_cell_op(corner, sessions, truth):
    values, problems, output = sessions[corner]
    vdd = CORNERS[corner][1]
    print(f'{CELL} at {corner}')
    print('T A RI   Y (V)  RO (V)')
    for state in truth:
        print(f'{" ".join(state)}  ' + '  '.join(
            f'{values.get(probe(output_name, state), math.nan):6.3f}' for output_name in OUTPUTS))
    assert not problems, '\n'.join(problems) + '\n' + output
    assert not rail_misses(values, truth, vdd)


def test_narrow_nfet_named_nfet_01v8_fails(sessions):
    values, problems, output = sessions['narrow_nfet']
    assert any('could not find a valid modelname' in problem for problem in problems), output


CLEAN = '\n'.join(['Circuit: * clean', 'No. of Data Rows : 1',
                   'v(y_110) = 1.200000e-08', 'v(ro_110) = 1.800000e+00'])
TWO_STATES = {'110': {'Y': 0, 'RO': 1}}


def test_read_op_accepts_clean_output():
    values, problems = read_op(0, CLEAN, ['y_110', 'ro_110'])
    assert not problems
    assert values == {'y_110': 1.2e-08, 'ro_110': 1.8}


@pytest.mark.parametrize('returncode, extra', [
    (1, ''),
    (0, 'Error on line 12 or its substitute:'),
    (0, 'could not find a valid modelname'),
    (0, 'Error: no such vector v(ro_110)'),
])
def test_read_op_fails_on_exit_or_error(returncode, extra):
    _, problems = read_op(returncode, CLEAN + '\n' + extra, ['y_110', 'ro_110'])
    assert problems


@pytest.mark.parametrize('text', [
    CLEAN.replace('v(ro_110) = 1.800000e+00', ''),
    CLEAN.replace('1.800000e+00', '1.8000x0e+00'),
    CLEAN.replace('1.800000e+00', 'nan'),
    CLEAN + '\nv(ro_110) = 1.800000e+00',
    '',
])
def test_read_op_fails_on_missing_or_garbled_value(text):
    _, problems = read_op(0, text, ['y_110', 'ro_110'])
    assert problems


@pytest.mark.parametrize('y, ro, misses', [
    (0.1799, 1.6201, 0),
    (0.1801, 1.6201, 1),
    (0.1799, 1.6199, 1),
    (0.1801, 1.6199, 2),
])
def test_rail_limit(y, ro, misses):
    assert len(rail_misses({'y_110': y, 'ro_110': ro}, TWO_STATES, 1.8)) == misses


def test_rail_check_fails_on_unmeasured_output():
    assert rail_misses({'y_110': 0.0}, TWO_STATES, 1.8)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    deck = tmp_path / 'empty.sp'
    deck.write_text('* empty\n.end\n')
    returncode, output = run_op(deck)
    _, problems = read_op(returncode, output, ['y_110'])
    assert returncode != 0 and problems


def test_missing_input_file_fails(tmp_path):
    assert missing_inputs(tmp_path / 'absent.spice')


@pytest.mark.parametrize('edit', [
    lambda text: text.replace('1 1 1 0 0\n', ''),
    lambda text: text.replace('1 1 1 0 0', '1 1 1 0 x'),
    lambda text: text.replace('1 1 1 0 0', '1 1 0 0 0'),
    lambda text: text.replace('T A RI Y RO', 'A T RI Y RO'),
    lambda text: '',
])
def test_truth_table_garbled_fails(edit, tmp_path):
    path = tmp_path / 'garbled.truth'
    path.write_text(edit(TRUTH.read_text()))
    with pytest.raises(ValueError):
        read_truth(path)
