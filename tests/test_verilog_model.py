import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_schematic_op import OUTPUTS, TRUTH, read_truth

ROOT = Path(__file__).resolve().parents[1]
CELL = 'ub_dlystage_1'
MODEL = ROOT / 'cells' / f'{CELL}.v'
PRIMITIVES = (Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A' / 'libs.ref'
              / 'sky130_fd_sc_hd' / 'verilog' / 'primitives.v')

BENCH = '''`timescale 1ns / 1ps
module bench;
    reg a, t, ri;
    wire y, ro;
    integer state;

`ifdef USE_POWER_PINS
    ub_dlystage_1 dut (.A(a), .T(t), .RI(ri), .Y(y), .RO(ro),
                       .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));
`else
    ub_dlystage_1 dut (.A(a), .T(t), .RI(ri), .Y(y), .RO(ro));
`endif

    initial begin
        for (state = 0; state < 8; state = state + 1) begin
            {t, a, ri} = state[2:0];
            #1 $display("state %b %b %b %b %b", t, a, ri, y, ro);
        end
        $finish;
    end
endmodule
'''


def compare(output, table):
    seen = {}
    for line in output.splitlines():
        match = re.fullmatch(r'state ([01]) ([01]) ([01]) (\S) (\S)', line.strip())
        if match:
            state = ''.join(match.groups()[:3])
            seen.setdefault(state, []).append(match.groups()[3:])
    misses = []
    for state, levels in table.items():
        expected = tuple(str(levels[name]) for name in OUTPUTS)
        got = seen.get(state, [])
        if got != [expected]:
            misses.append(f'T A RI = {" ".join(state)}: expected Y RO = {" ".join(expected)}, '
                          f'got {got}')
    return misses


def simulate(folder, defines, sources):
    for tool in ('iverilog', 'vvp'):
        if shutil.which(tool) is None:
            pytest.fail(f'{tool} not found on PATH')
    for source in sources:
        if not Path(source).is_file():
            pytest.fail(f'{source} is missing')
    bench = folder / 'bench.v'
    bench.write_text(BENCH)
    binary = folder / 'bench.vvp'
    command = ['iverilog', '-g2012', *(f'-D{name}' for name in defines), '-s', 'bench',
               '-o', str(binary), str(bench), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(['vvp', '-n', str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.mark.parametrize('defines, sources', [
    ([], [MODEL]),
    (['USE_POWER_PINS'], [PRIMITIVES, MODEL]),
], ids=['logic', 'power_pins'])
def test_model_truth_table(defines, sources, tmp_path):
    output = simulate(tmp_path, defines, sources)
    assert not compare(output, read_truth(TRUTH)), output


GOOD = '\n'.join(f'state {" ".join(state)} {levels["Y"]} {levels["RO"]}'
                 for state, levels in read_truth(TRUTH).items())


def test_compare_accepts_truth_table():
    assert not compare(GOOD, read_truth(TRUTH))


@pytest.mark.parametrize('text', [
    GOOD.replace('state 1 1 1 0 0', ''),
    GOOD.replace('state 1 1 1 0 0', 'state 1 1 1 0 x'),
    GOOD.replace('state 1 1 1 0 0', 'state 1 1 1 1 0'),
    GOOD.replace('state 0 1 1 1 1', 'state 0 1 1 1 0'),
    GOOD + '\nstate 1 1 1 0 0',
    '',
])
def test_compare_fails_on_wrong_missing_or_garbled_output(text):
    assert compare(text, read_truth(TRUTH))
