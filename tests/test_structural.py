import re
import subprocess
import sys
from pathlib import Path

import pytest

from ubslack.structural import StructuralError, verilog

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / 'cases'
LADDER3 = CASES / 'structural_ladder3.spice'
GARBLED = CASES / 'structural_garbled.spice'


# conversion

def test_small_ladder_converts():
    assert verilog(LADDER3, 'ladder3') == """\
// written by python -m ubslack.structural from structural_ladder3.spice, subcircuit ladder3

module ladder3 (
    CK,
    TRIM,
    CKD
);

    input CK;
    input [1:0] TRIM;
    output CKD;

    wire ret1;
    wire fwd1;
    wire ret2;
    wire fwd2;
    wire fwd3;

    (* keep *)
    ub_dlystage_1 first (
        .A(CK),
        .T(TRIM[0]),
        .RI(ret1),
        .Y(fwd1),
        .RO(CKD)
    );

    (* keep *)
    ub_dlystage_1 middle (
        .A(fwd1),
        .T(TRIM[1]),
        .RI(ret2),
        .Y(fwd2),
        .RO(ret1)
    );

    (* keep *)
    ub_dlystage_1 last (
        .A(fwd2),
        .T(1'b0),
        .RI(1'b1),
        .Y(fwd3),
        .RO(ret2)
    );

endmodule
"""


def test_the_ladder_source_converts():
    text = verilog(ROOT / 'netlists' / 'ub_ladder16.spice', 'ub_ladder16')
    assert re.findall(r'^    ub_dlystage_1 (\w+) \($', text, re.M) == [f'stage{k}' for k in range(16)]
    assert '    input [14:0] TRIM;\n' in text and '    output CKD;\n' in text
    assert [f'.T(TRIM[{k}])' in text for k in range(15)] == [True] * 15
    last = text[text.index('stage15'):]
    assert '.T(1\'b0)' in last and '.RI(1\'b1)' in last
    assert 'VGND' not in text and 'VPWR' not in text


def test_the_command_writes_the_file(tmp_path):
    output = tmp_path / 'block' / 'ladder3.v'
    subprocess.run([sys.executable, '-m', 'ubslack.structural', str(LADDER3), 'ladder3', str(output)],
                   cwd=ROOT, check=True, capture_output=True)
    assert output.read_text() == verilog(LADDER3, 'ladder3')


# faults in the source

@pytest.mark.parametrize('name, message', [
    ('unknown_cell', 'instance Xone: unknown subcircuit ub_nothing_1'),
    ('short_instance', 'instance Xone has 8 connections, ub_dlystage_1 has 9 ports'),
    ('stray_device', 'unexpected line in stray_device: MN1'),
    ('no_master', 'instance Xone names no subcircuit'),
    ('undriven', 'net loose has no driver'),
    ('two_drivers', r'net Y is driven by one.Y and one.RO'),
    ('supply_on_signal', 'supply pin one.VNB is on net A'),
    ('crossed_supplies', 'supply pin one.VPB is on net VGND'),
    ('unused_port', 'port SPARE of unused_port reaches no instance'),
    ('unterminated', 'no complete subcircuit unterminated'),
    ('absent', 'no complete subcircuit absent'),
])
def test_faulty_subcircuit(name, message):
    with pytest.raises(StructuralError, match=message):
        verilog(GARBLED, name)


def test_missing_file(tmp_path):
    with pytest.raises(StructuralError, match='is missing'):
        verilog(tmp_path / 'absent.spice', 'ladder3')


def test_garbled_file(tmp_path):
    binary = tmp_path / 'binary.spice'
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(StructuralError, match='not a text netlist'):
        verilog(binary, 'ladder3')
    prose = tmp_path / 'prose.spice'
    prose.write_text('ladder3 is a three-stage ladder\n')
    with pytest.raises(StructuralError, match='no complete subcircuit ladder3'):
        verilog(prose, 'ladder3')


def test_the_command_fails_on_a_fault(tmp_path):
    result = subprocess.run([sys.executable, '-m', 'ubslack.structural', str(GARBLED), 'short_instance',
                             str(tmp_path / 'out.v')], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert 'has 8 connections' in result.stderr
    assert not (tmp_path / 'out.v').exists()
