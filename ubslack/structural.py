import argparse
import re
import sys
from pathlib import Path

from .cellview import ROOT, SUPPLIES, CellError, recipe
from .netlist import NetlistError, spice_lines

# a signal pin tied to a supply becomes a constant, which synthesis maps onto the kit's tie cells
CONSTANTS = {'VGND': "1'b0", 'VNB': "1'b0", 'VPWR': "1'b1", 'VPB': "1'b1"}
INDEXED = re.compile(r'^(.*[A-Za-z_])(0|[1-9]\d*)$')


class StructuralError(Exception):
    pass


class Cell:
    def __init__(self, name, ports, outputs):
        self.name = name
        self.ports = ports
        self.outputs = set(outputs)


def statements(path):
    try:
        return spice_lines(path)
    except NetlistError as error:
        raise StructuralError(str(error)) from None


def subckt(path, name):
    ports = None
    body = []
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == '.subckt' and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif ports is not None and head == '.ends':
            return ports, body
        elif ports is not None:
            body.append(words)
    raise StructuralError(f'{path}: no complete subcircuit {name}')


def library_cell(name, root):
    schematic = Path(root) / 'cells' / f'{name}.spice'
    if not schematic.is_file():
        raise StructuralError(f'unknown subcircuit {name}: {schematic} is missing')
    ports, _ = subckt(schematic, name)
    try:
        outputs = recipe(name, root).get('ports', {}).get('outputs')
    except CellError as error:
        raise StructuralError(f'subcircuit {name}: {error}') from None
    if not outputs or not set(outputs) <= set(ports):
        raise StructuralError(f'subcircuit {name}: its recipe names no outputs among its ports')
    return Cell(name, ports, outputs)


def instances(path, name, body, root):
    cells = {}
    found = []
    for words in body:
        label = words[0]
        if label[0] not in 'xX':
            raise StructuralError(f'{path}: unexpected line in {name}: {" ".join(words)}')
        if len(words) < 2:
            raise StructuralError(f'{path}: instance {label} names no subcircuit')
        nets, master = words[1:-1], words[-1]
        if master not in cells:
            try:
                cells[master] = library_cell(master, root)
            except StructuralError as error:
                raise StructuralError(f'{path}: instance {label}: {error}') from None
        cell = cells[master]
        if len(nets) != len(cell.ports):
            raise StructuralError(f'{path}: instance {label} has {len(nets)} connections, '
                                  f'{master} has {len(cell.ports)} ports')
        found.append((label[1:], cell, dict(zip(cell.ports, nets))))
    if not found:
        raise StructuralError(f'{path}: subcircuit {name} holds no instance')
    return found


def buses(ports):
    groups = {}
    for port in ports:
        match = INDEXED.match(port)
        if match:
            groups.setdefault(match.group(1), []).append(int(match.group(2)))
    return {prefix: len(indices) for prefix, indices in groups.items()
            if len(indices) > 1 and sorted(indices) == list(range(len(indices))) and prefix not in ports}


def connectivity(path, placed):
    drivers = {}
    loads = set()
    for label, cell, connections in placed:
        for pin, net in connections.items():
            if pin in SUPPLIES:
                if CONSTANTS.get(net) != CONSTANTS[pin]:
                    raise StructuralError(f'{path}: supply pin {label}.{pin} is on net {net}')
            elif net in CONSTANTS:
                continue
            elif pin in cell.outputs:
                if net in drivers:
                    raise StructuralError(f'{path}: net {net} is driven by {drivers[net]} and {label}.{pin}')
                drivers[net] = f'{label}.{pin}'
            else:
                loads.add(net)
    return drivers, loads


def declarations(path, name, signals, widths, drivers, loads):
    declared = {}
    for port in signals:
        if port not in drivers and port not in loads:
            raise StructuralError(f'{path}: port {port} of {name} reaches no instance')
        direction = 'output' if port in drivers else 'input'
        match = INDEXED.match(port)
        if match and match.group(1) in widths:
            port = match.group(1)
        if declared.setdefault(port, direction) != direction:
            raise StructuralError(f'{path}: bus {port} mixes inputs and outputs')
    if not declared:
        raise StructuralError(f'{path}: subcircuit {name} has no signal port')
    return declared


def verilog(path, name, root=ROOT):
    ports, body = subckt(path, name)
    placed = instances(path, name, body, root)
    signals = [p for p in ports if p not in SUPPLIES]
    widths = buses(signals)
    drivers, loads = connectivity(path, placed)
    declared = declarations(path, name, signals, widths, drivers, loads)

    wires = []
    for _, _, connections in placed:
        for net in connections.values():
            if net not in ports and net not in CONSTANTS and net not in wires:
                if net not in drivers:
                    raise StructuralError(f'{path}: net {net} has no driver')
                wires.append(net)

    def net_name(net):
        match = INDEXED.match(net)
        if net in signals and match and match.group(1) in widths:
            return f'{match.group(1)}[{match.group(2)}]'
        return CONSTANTS.get(net, net)

    names = list(declared)
    lines = [f'// written by python -m ubslack.structural from {Path(path).name}, subcircuit {name}', '',
             f'module {name} (']
    lines += [f'    {port},' for port in names[:-1]] + [f'    {names[-1]}', ');', '']
    for port, direction in declared.items():
        width = f'[{widths[port] - 1}:0] ' if port in widths else ''
        lines.append(f'    {direction} {width}{port};')
    lines.append('')
    lines += [f'    wire {net};' for net in wires]
    # every cell is kept, so that synthesis neither removes nor restructures the netlist
    for label, cell, connections in placed:
        pins = [(pin, net_name(net)) for pin, net in connections.items() if pin not in SUPPLIES]
        lines += ['', '    (* keep *)', f'    {cell.name} {label} (']
        lines += [f'        .{pin}({net}),' for pin, net in pins[:-1]]
        lines += [f'        .{pins[-1][0]}({pins[-1][1]})', '    );']
    lines += ['', 'endmodule', '']
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.structural')
    parser.add_argument('netlist')
    parser.add_argument('subckt')
    parser.add_argument('output')
    args = parser.parse_args()

    try:
        text = verilog(args.netlist, args.subckt)
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except (StructuralError, OSError) as error:
        sys.exit(f'structural: {error}')
    print(f'wrote {output} from {args.netlist}')


if __name__ == '__main__':
    main()
