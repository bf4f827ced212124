import itertools
import re
import tomllib
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function

from .netlist import read_subckt

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ('VGND', 'VNB', 'VPB', 'VPWR')


class CellError(Exception):
    pass


class Cell:
    def __init__(self, name, ports, outputs, functions, area):
        self.name = name
        self.ports = ports
        self.outputs = list(outputs)
        self.inputs = [p for p in ports if p not in SUPPLIES and p not in outputs]
        self.functions = dict(functions)
        self.area = area
        missing = [o for o in self.outputs if o not in self.functions]
        if missing:
            raise CellError(f'{name}: no function for {", ".join(missing)}')
        self.expressions = {}
        for output, text in self.functions.items():
            try:
                expression = parse_boolean_function(text)
            except Exception as error:
                raise CellError(f'{name}: function of {output} cannot be read: {text}') from error
            unknown = {str(s) for s in expression.free_symbols} - set(self.inputs)
            if unknown:
                raise CellError(f'{name}: function of {output} names {", ".join(sorted(unknown))}, '
                                f'which are not inputs')
            self.expressions[output] = expression

    def value(self, output, state):
        symbols = {sympy.Symbol(pin): bool(level) for pin, level in state.items()}
        return int(bool(self.expressions[output].subs(symbols)))

    def states(self, pins=None):
        pins = self.inputs if pins is None else pins
        for levels in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, levels))

    def arcs(self):
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                others = [p for p in self.inputs if p != pin]
                sensitising = []
                senses = set()
                for side in self.states(others):
                    low = self.value(output, {**side, pin: 0})
                    high = self.value(output, {**side, pin: 1})
                    if low != high:
                        sensitising.append(side)
                        senses.add('positive_unate' if high > low else 'negative_unate')
                if not sensitising:
                    continue
                if len(senses) > 1:
                    raise CellError(f'{self.name}: {output} is not unate in {pin}, which the characteriser '
                                    f'does not handle')
                found.append({'output': output, 'input': pin, 'sense': senses.pop(),
                              'states': sensitising})
        return found

    def quiet_states(self, pin):
        others = [p for p in self.inputs if p != pin]
        quiet = []
        for side in self.states(others):
            if all(self.value(o, {**side, pin: 0}) == self.value(o, {**side, pin: 1}) for o in self.outputs):
                quiet.append(side)
        return quiet


def when(state):
    return '&'.join(pin if level else f'!{pin}' for pin, level in state.items())


def lef_area(path, cell):
    text = Path(path).read_text()
    macro = re.search(rf'MACRO {re.escape(cell)}\b(.*?)END {re.escape(cell)}\b', text, re.S)
    if not macro:
        raise CellError(f'{path}: no MACRO {cell}')
    size = re.search(r'SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;', macro.group(1))
    if not size:
        raise CellError(f'{path}: MACRO {cell} has no SIZE')
    return round(float(size.group(1)) * float(size.group(2)), 6)


def recipe(name, root=ROOT, cells=None):
    path = (cells or root / 'cells') / f'{name}.toml'
    if not path.exists():
        raise CellError(f'{path} is missing')
    with open(path, 'rb') as handle:
        return tomllib.load(handle)


def load(name, root=ROOT):
    settings = recipe(name, root)
    if 'function' not in settings:
        raise CellError(f'{root / "cells" / f"{name}.toml"} has no [function] table')
    ports, _ = read_subckt(root / 'cells' / f'{name}.spice', name)
    area = lef_area(root / 'lef' / f'{name}.lef', name)
    return Cell(name, ports, settings['ports']['outputs'], settings['function'], area)
