from pathlib import Path

import pytest

from ubslack.netlist import NetlistError, lclayout_netlist, read_subckt

CASES = Path(__file__).parent / 'cases'
NAND = CASES / 'netlist_nand.spice'
GARBLED = CASES / 'netlist_garbled.spice'


# schematic reading

def test_ports_and_devices_of_the_named_subcircuit():
    ports, devices = read_subckt(NAND, 'nand_cell')
    assert ports == ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y']
    assert [d['name'] for d in devices] == ['MN1', 'MN2', 'MP1', 'MP2']


def test_continuation_lines_join_the_device():
    _, devices = read_subckt(NAND, 'nand_cell')
    first, last = devices[0], devices[3]
    assert (first['model'], first['w'], first['l']) == ('sky130_fd_pr__special_nfet_01v8', 0.36, 0.15)
    assert (last['drain'], last['gate'], last['source'], last['bulk']) == ('Y', 'B', 'VPWR', 'VPB')
    assert last['model'] == 'sky130_fd_pr__pfet_01v8_hvt'


# lclayout netlist

def test_lclayout_netlist():
    assert lclayout_netlist(NAND, 'nand_cell') == (
        '.subckt nand_cell A B VGND VPWR Y\n'
        'MN1 Y A n1 VGND nfet_01v8 w=0.36u l=0.15u\n'
        'MN2 n1 B VGND VGND nfet_01v8 w=0.42u l=0.15u\n'
        'MP1 Y A VPWR VPWR pfet_01v8_hvt w=0.42u l=0.15u\n'
        'MP2 Y B VPWR VPWR pfet_01v8_hvt w=0.42u l=0.15u\n'
        '.ends\n'
    )


def test_special_and_plain_nfet_map_to_one_n_model():
    lines = lclayout_netlist(NAND, 'nand_cell').splitlines()[1:-1]
    models = [line.split()[5] for line in lines]
    assert models == ['nfet_01v8', 'nfet_01v8', 'pfet_01v8_hvt', 'pfet_01v8_hvt']


def test_bulk_ports_leave_the_port_list():
    header = lclayout_netlist(NAND, 'nand_cell').splitlines()[0].split()
    assert 'VNB' not in header and 'VPB' not in header
    assert header[2:] == ['A', 'B', 'VGND', 'VPWR', 'Y']


def test_neighbour_subcircuit_is_not_read():
    text = lclayout_netlist(NAND, 'other_cell')
    assert text == '.subckt other_cell A Y VGND\nMO Y A VGND VGND nfet_01v8 w=0.42u l=0.15u\n.ends\n'


# garbled schematics

@pytest.mark.parametrize('cell, message', [
    ('unknown_model', 'model sky130_fd_pr__nfet_g5v0d10v5 has no lclayout device'),
    ('no_width', 'device XMN has no w or l'),
    ('three_nodes', 'device XMN needs four nodes and a model'),
    ('six_nodes', 'device XMN needs four nodes and a model'),
    ('stray_line', 'unexpected line in stray_line: R1 Y VGND 1k'),
    ('unterminated', 'no complete subcircuit unterminated'),
    ('absent_cell', 'no complete subcircuit absent_cell'),
])
def test_garbled_schematic(cell, message):
    with pytest.raises(NetlistError, match=message):
        lclayout_netlist(GARBLED, cell)


def test_missing_schematic_file(tmp_path):
    with pytest.raises(NetlistError, match='absent.spice is missing'):
        lclayout_netlist(tmp_path / 'absent.spice', 'nand_cell')
