import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
from lclayout.layout.layers import (
    l_metal1, l_metal2, l_ndiff_contact, l_ndiffusion, l_nplus, l_nwell,
    l_pdiff_contact, l_pdiffusion, l_poly, l_poly_contact, l_pplus, l_via1,
)

ROOT = Path(__file__).resolve().parents[1]
DECK = Path('sky130A/libs.tech/klayout/drc/sky130A_mr.drc')
TOP_CELL = 'TECH_RULES'
STEP = 5

# free border around each case, wider than the nwell spacing
HALO = 2000

# context around each case, clear of the kit rules it touches
WIDE = 1000
IMPLANT_MARGIN = 200
NWELL_MARGIN = 400
NPC_MARGIN = 100
NPC = (95, 20)

DIFFUSIONS = (l_ndiffusion, l_pdiffusion)
PLAIN_LAYERS = (l_ndiffusion, l_pdiffusion, l_poly, l_metal1, l_metal2, l_nwell)
CONTACT_BASE = {l_ndiff_contact: l_ndiffusion, l_pdiff_contact: l_pdiffusion, l_poly_contact: l_poly}
IMPLANT = {l_ndiffusion: l_nplus, l_pdiffusion: l_pplus}

# kit rules behind lclayout's notch and area tables, which carry no labels
NOTCH_RULES = {
    l_ndiffusion: 'difftap.3',
    l_pdiffusion: 'difftap.3',
    l_poly: 'poly.2',
    l_metal1: 'li.3',
    l_metal2: 'm1.2',
    l_nwell: 'nwell.2a',
}
AREA_RULES = {l_metal1: 'li.6', l_metal2: 'm1.6'}

# kit rule behind lclayout's gate_extension, poly past the diffusion at a gate end
GATE_EXTENSION = ('poly.8', (l_poly, l_ndiffusion))

NOT_IN_DECK = 'rule not in sky130A_mr.drc'
EXPECTED_MISSES = {
    'poly.4': NOT_IN_DECK,
    'licon.5c': NOT_IN_DECK,
    'licon.8a': NOT_IN_DECK,
    'licon.11': NOT_IN_DECK,
    'licon.14': NOT_IN_DECK,
    'poly.8': NOT_IN_DECK,
    'difftap.8': NOT_IN_DECK,
    'li.5': 'sky130A_mr.drc checks li.5 only as 0.08 on one of two adjacent sides, not a licon outside li1',
}

TABLES = (
    ('width', 'minimum_width', 'width_rules', 1),
    ('spacing', 'min_spacing', 'spacing_rules', 2),
    ('enclosure', 'minimum_enclosure', 'enclosure_rules', 2),
)
POINT = re.compile(r'(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)')


class TechRuleError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    kind: str
    rule: str
    layers: tuple
    value: int
    kit: int

    @property
    def label(self):
        joiner = {'spacing': ' to ', 'enclosure': ' around ', 'extension': ' past '}.get(self.kind, '')
        return f'{self.kind} {self.rule} {joiner.join(self.layers)}'


@dataclass(frozen=True)
class Region:
    key: tuple
    box: tuple


# technology file

def load_tech(path):
    path = Path(path)
    if not path.is_file():
        raise TechRuleError(f'{path}: technology file not found')
    spec = importlib.util.spec_from_file_location('tech_under_test', path)
    if spec is None:
        raise TechRuleError(f'{path}: not a Python technology file')
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise TechRuleError(f'{path}: technology file does not import: {error!r}') from error
    return module


def read_cases(tech):
    names = ('kit_minimum', 'output_map', 'unused', 'minimum_notch', 'min_area', 'via_size', 'gate_length',
             'gate_extension') + tuple(n for entry in TABLES for n in entry[1:3])
    missing = [name for name in names if not hasattr(tech, name)]
    if missing:
        raise TechRuleError(f'technology file lacks {", ".join(missing)}')

    cases = []
    for kind, table_name, rules_name, arity in TABLES:
        table = getattr(tech, table_name)
        unused = tech.unused.get(table_name, {})
        labelled = set()
        for rule in getattr(tech, rules_name):
            if not (isinstance(rule, tuple) and arity < len(rule) <= arity + 2):
                raise TechRuleError(f'{rules_name} entry {rule!r} is not layers, rule name and an optional value')
            layers, name = tuple(rule[:arity]), rule[arity]
            key = layers[0] if arity == 1 else layers
            value = rule[arity + 1] if len(rule) > arity + 1 else tech.kit_minimum.get(name)
            case = make_case(tech, kind, name, layers, value)
            if table.get(key) != case.value:
                raise TechRuleError(f'{table_name}[{key!r}] is {table.get(key)}, its label {name} gives {case.value}')
            labelled.add(key)
            cases.append(case)
        for key in table:
            if key not in labelled and key not in unused:
                raise TechRuleError(f'{table_name}[{key!r}] has no rule label and is not in unused')

    for kind, table_name, labels in (('notch', 'minimum_notch', NOTCH_RULES), ('area', 'min_area', AREA_RULES)):
        for layer, value in getattr(tech, table_name).items():
            if layer not in labels:
                raise TechRuleError(f'{table_name}[{layer!r}] has no kit rule')
            cases.append(make_case(tech, kind, labels[layer], (layer,), value))

    name, layers = GATE_EXTENSION
    cases.append(make_case(tech, 'extension', name, layers, tech.gate_extension))
    return cases


def make_case(tech, kind, name, layers, value):
    if name not in tech.kit_minimum:
        raise TechRuleError(f'{kind} rule {name} on {layers} is not in kit_minimum')
    kit = tech.kit_minimum[name]
    if not isinstance(value, int):
        raise TechRuleError(f'{kind} rule {name} on {layers} has value {value!r}, not a whole number of nm')
    if value < kit:
        raise TechRuleError(f'{kind} rule {name} on {layers}: {value} is below the kit minimum {kit}')
    for layer in layers:
        gds = tech.output_map.get(layer)
        if not (isinstance(gds, tuple) and len(gds) == 2):
            raise TechRuleError(f'{kind} rule {name}: layer {layer} has no GDS layer in output_map')
    return Case(kind, name, tuple(layers), value, kit)


# test structures

def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def snap_up(length):
    return STEP * math.ceil(length / STEP)


class Sketch:
    def __init__(self, tech):
        self.tech = tech
        self.shapes = []

    def gds(self, layer):
        if isinstance(layer, tuple):
            return layer
        gds = self.tech.output_map.get(layer)
        if not (isinstance(gds, tuple) and len(gds) == 2):
            raise TechRuleError(f'layer {layer} has no GDS layer in output_map')
        return gds

    def add(self, layer, box):
        self.shapes.append((self.gds(layer), box))
        return box

    def bbox(self):
        boxes = [box for _, box in self.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def enclosure(self, outer, inner):
        value = self.tech.minimum_enclosure.get((outer, inner))
        if value is None:
            raise TechRuleError(f'minimum_enclosure has no ({outer}, {inner}), which the test structures need')
        return value

    def width(self, layer):
        return self.tech.minimum_width.get(layer, WIDE)

    def shape(self, layer, box, well=True):
        self.add(layer, box)
        if layer in DIFFUSIONS:
            self.add(IMPLANT[layer], grow(box, IMPLANT_MARGIN))
            if layer == l_pdiffusion and well:
                self.add(l_nwell, grow(box, NWELL_MARGIN))
        return box

    def pad(self, layer, inner, dx, dy, shift=0):
        box = grow(inner, dx, dy)
        box = (box[0] + shift, box[1], box[2] + shift, box[3])
        area = self.tech.min_area.get(layer, 0)
        width = box[2] - box[0]
        if width * (box[3] - box[1]) < area:
            box = (box[0], box[1], box[2], box[1] + snap_up(area / width))
        return self.add(layer, box)

    def contact(self, layer, box, li=True):
        self.add(layer, box)
        base = CONTACT_BASE[layer]
        self.shape(base, grow(box, self.enclosure(base, layer)))
        if layer == l_poly_contact:
            self.add(NPC, grow(box, NPC_MARGIN))
        if li:
            self.pad(l_metal1, box, self.enclosure(l_metal1, layer), self.tech.licon_li1_end)

    def mcon(self, box, li=True, met1=True):
        self.add(l_via1, box)
        if li:
            self.pad(l_metal1, box, self.enclosure(l_metal1, l_via1), self.tech.licon_li1_end)
        if met1:
            met1 = self.enclosure(l_metal2, l_via1)
            self.pad(l_metal2, box, met1, met1)


def contact_box(tech, layer, x, y):
    size = tech.via_size[layer]
    return (x, y, x + size, y + size)


def draw_width(sketch, case, d):
    layer, = case.layers
    if layer not in PLAIN_LAYERS:
        raise TechRuleError(f'no test structure for {case.label}')
    sketch.shape(layer, (0, 0, d, max(WIDE, 4 * d)))


def draw_spacing(sketch, case, d):
    a, b = case.layers
    pair = {a, b}
    tech = sketch.tech

    if a == b and a in PLAIN_LAYERS:
        w = sketch.width(a)
        length = max(WIDE, 4 * w)
        sketch.shape(a, (0, 0, w, length))
        sketch.shape(a, (w + d, 0, 2 * w + d, length))
    elif pair == {l_via1}:
        # one li1 and one met1 cover both, as over any mcon row, so that only ct.2 is close
        size = tech.via_size[l_via1]
        first = contact_box(tech, l_via1, 0, 0)
        second = contact_box(tech, l_via1, size + d, 0)
        sketch.add(l_via1, first)
        sketch.add(l_via1, second)
        both = (first[0], first[1], second[2], second[3])
        sketch.pad(l_metal1, both, sketch.enclosure(l_metal1, l_via1), sketch.tech.licon_li1_end)
        met1 = sketch.enclosure(l_metal2, l_via1)
        sketch.pad(l_metal2, both, met1, met1)
    elif (a, b) == (l_via1, l_metal2):
        # the distance runs from the mcon's edge, not from its met1 cover
        mcon = contact_box(tech, l_via1, 0, 0)
        sketch.mcon(mcon)
        w = sketch.width(l_metal2)
        length = max(WIDE, 4 * w)
        bottom = (mcon[1] + mcon[3] - length) // 2
        sketch.shape(l_metal2, (mcon[2] + d, bottom, mcon[2] + d + w, bottom + length))
    elif pair == set(DIFFUSIONS):
        # one nwell covers both, since no legal well edge fits in a difftap.3 gap
        left, right = (0, 0, WIDE, WIDE), (WIDE + d, 0, 2 * WIDE + d, WIDE)
        split = WIDE + STEP * (d // (2 * STEP))
        sketch.add(l_ndiffusion, left)
        sketch.add(IMPLANT[l_ndiffusion], (-IMPLANT_MARGIN, -IMPLANT_MARGIN, split, WIDE + IMPLANT_MARGIN))
        sketch.add(l_pdiffusion, right)
        sketch.add(IMPLANT[l_pdiffusion], (split, -IMPLANT_MARGIN, right[2] + IMPLANT_MARGIN, WIDE + IMPLANT_MARGIN))
        sketch.add(l_nwell, grow((0, 0, right[2], WIDE), NWELL_MARGIN))
    elif len(pair & set(DIFFUSIONS)) == 1 and pair - set(DIFFUSIONS) == {l_poly_contact}:
        diffusion = (pair & set(DIFFUSIONS)).pop()
        sketch.shape(diffusion, (0, 0, WIDE, WIDE))
        sketch.contact(l_poly_contact, contact_box(tech, l_poly_contact, WIDE + d, WIDE // 2))
    elif len(pair & set(DIFFUSIONS)) == 1 and pair - set(DIFFUSIONS) == {l_poly}:
        diffusion = (pair & set(DIFFUSIONS)).pop()
        sketch.shape(diffusion, (0, 0, WIDE, WIDE))
        sketch.add(l_poly, (WIDE + d, 0, WIDE + d + sketch.width(l_poly), WIDE))
    elif l_poly in pair and pair - {l_poly} <= {l_ndiff_contact, l_pdiff_contact} and len(pair) == 2:
        layer = (pair - {l_poly}).pop()
        diffusion = CONTACT_BASE[layer]
        size = tech.via_size[layer]
        enclosure = sketch.enclosure(diffusion, layer)
        height = max(size + 2 * enclosure, WIDE // 2)
        gate = tech.gate_length
        licon = contact_box(tech, layer, gate + d, (height - size) // 2)
        sketch.add(l_poly, (0, -tech.gate_extension, gate, height + tech.gate_extension))
        sketch.shape(diffusion, (-WIDE // 2, 0, licon[2] + enclosure, height))
        sketch.add(layer, licon)
        sketch.pad(l_metal1, licon, sketch.enclosure(l_metal1, layer), sketch.tech.licon_li1_end)
    else:
        raise TechRuleError(f'no test structure for {case.label}')


def draw_enclosure(sketch, case, e):
    outer, inner = case.layers
    tech = sketch.tech

    # where a narrower outer shape would break its own width first, it keeps
    # its width and moves by the step, losing enclosure on one side only
    shift = 0
    size = tech.via_size.get(inner, WIDE)
    if e < case.value and size + 2 * e < sketch.width(outer):
        e, shift = case.value, STEP

    if inner in CONTACT_BASE and outer == CONTACT_BASE[inner]:
        licon = contact_box(tech, inner, 0, 0)
        sketch.add(inner, licon)
        sketch.shape(outer, grow(licon, e))
        if inner == l_poly_contact:
            sketch.add(NPC, grow(licon, NPC_MARGIN))
        sketch.pad(l_metal1, licon, sketch.enclosure(l_metal1, inner), sketch.tech.licon_li1_end)
    elif (outer, inner) == (l_nwell, l_pdiffusion):
        diffusion = sketch.shape(l_pdiffusion, (0, 0, WIDE, WIDE), well=False)
        sketch.add(l_nwell, grow(diffusion, e))
    elif outer == l_metal1 and inner in CONTACT_BASE:
        licon = contact_box(tech, inner, 0, 0)
        sketch.contact(inner, licon, li=False)
        sketch.pad(l_metal1, licon, e, sketch.tech.licon_li1_end, shift)
    elif (outer, inner) == (l_metal1, l_via1):
        mcon = contact_box(tech, l_via1, 0, 0)
        sketch.mcon(mcon, li=False)
        sketch.pad(l_metal1, mcon, e, sketch.tech.licon_li1_end, shift)
    elif (outer, inner) == (l_metal2, l_via1):
        mcon = contact_box(tech, l_via1, 0, 0)
        sketch.mcon(mcon, met1=False)
        sketch.pad(l_metal2, mcon, e, e, shift)
    else:
        raise TechRuleError(f'no test structure for {case.label}')


def draw_notch(sketch, case, d):
    layer, = case.layers
    if layer not in PLAIN_LAYERS:
        raise TechRuleError(f'no test structure for {case.label}')
    arm = sketch.width(layer)
    depth = 2 * max(arm, d)
    sketch.shape(layer, (0, 0, 2 * arm + d, arm))
    sketch.shape(layer, (0, 0, arm, arm + depth))
    sketch.shape(layer, (arm + d, 0, 2 * arm + d, arm + depth))


def draw_area(sketch, case, past):
    layer, = case.layers
    if layer not in PLAIN_LAYERS:
        raise TechRuleError(f'no test structure for {case.label}')
    width = sketch.width(layer)
    length = snap_up(case.value / width) - (STEP if past else 0)
    sketch.shape(layer, (0, 0, width, length))


def draw_extension(sketch, case, e):
    if case.layers != GATE_EXTENSION[1]:
        raise TechRuleError(f'no test structure for {case.label}')
    gate = sketch.tech.gate_length
    height = WIDE // 2
    left = (WIDE - gate) // 2
    sketch.shape(l_ndiffusion, (0, 0, WIDE, height))
    sketch.add(l_poly, (left, -e, left + gate, height + e))


def draw(tech, case, past):
    sketch = Sketch(tech)
    if case.kind == 'area':
        draw_area(sketch, case, past)
    else:
        drawer = {'width': draw_width, 'spacing': draw_spacing, 'enclosure': draw_enclosure, 'notch': draw_notch,
                  'extension': draw_extension}
        drawer[case.kind](sketch, case, case.value - (STEP if past else 0))
    return sketch


def write_layout(tech, cases, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP_CELL)
    regions = []
    y = 0
    for index, case in enumerate(cases):
        x = 0
        height = 0
        for past in (False, True):
            sketch = draw(tech, case, past)
            x0, y0, x1, y1 = sketch.bbox()
            width, tall = x1 - x0 + 2 * HALO, y1 - y0 + 2 * HALO
            dx, dy = x + HALO - x0, y + HALO - y0
            for gds, box in sketch.shapes:
                top.shapes(layout.layer(*gds)).insert(kdb.Box(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))
            regions.append(Region((index, past), (x, y, x + width, y + tall)))
            x += width
            height = max(height, tall)
        y += height
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return regions


# kit deck

def run_deck(deck, gds, report):
    deck = Path(deck)
    if not deck.is_file():
        raise TechRuleError(f'{deck}: kit DRC deck not found')
    klayout = shutil.which('klayout')
    if klayout is None:
        raise TechRuleError('klayout not found on PATH')
    report.unlink(missing_ok=True)
    command = [klayout, '-b', '-r', str(deck), '-rd', f'input={gds}', '-rd', f'report={report}',
               '-rd', 'feol=true', '-rd', 'beol=true', '-rd', 'thr=1', '-rd', f'top_cell={TOP_CELL}']
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise TechRuleError(f'klayout did not finish {deck.name} in {error.timeout} s') from error
    report.with_suffix('.log').write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TechRuleError(f'klayout exited with {run.returncode} on {deck.name}: {(run.stdout + run.stderr)[-800:]}')
    if not report.is_file():
        raise TechRuleError(f'{report}: klayout wrote no report')


def read_report(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TechRuleError(f'{path}: report is not readable XML: {error}') from error
    if root.tag != 'report-database':
        raise TechRuleError(f'{path}: not a KLayout report database')
    for section in ('categories', 'items'):
        if root.find(section) is None:
            raise TechRuleError(f'{path}: report has no {section} section')

    markers = []
    for item in root.find('items').findall('item'):
        rule = (item.findtext('category') or '').strip().strip("'")
        points = [(float(x), float(y)) for value in item.iter('value') for x, y in POINT.findall(value.text or '')]
        if not rule or not points:
            raise TechRuleError(f'{path}: marker without a rule or coordinates')
        xs = [round(x * 1000) for x, _ in points]
        ys = [round(y * 1000) for _, y in points]
        markers.append((rule, (min(xs), min(ys), max(xs), max(ys))))
    return markers


def overlap(a, b):
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return max(width, 0) * max(height, 0)


def assign(markers, regions):
    hits = {region.key: set() for region in regions}
    for rule, box in markers:
        reach = grow(box, 1)
        best = max(regions, key=lambda region: overlap(reach, region.box))
        if overlap(reach, best.box) == 0:
            raise TechRuleError(f'{rule} marker at {box} lies in no case')
        hits[best.key].add(rule)
    return hits


# verdicts

def owns(case, deck_rule):
    return deck_rule == case.rule or deck_rule.startswith(case.rule + '_')


def verdict(case, at_rules, past_rules):
    failures = []
    at = 'clean'
    if at_rules:
        at = 'flagged ' + ' '.join(sorted(at_rules))
        failures.append(f'{case.label}: case at the file value {case.value} is {at}')

    margin = case.value - case.kit
    flagged = ' '.join(sorted(past_rules))
    if margin < 0:
        raise TechRuleError(f'{case.label}: {case.value} is below the kit minimum {case.kit}')
    if case.rule in EXPECTED_MISSES:
        past = 'listed miss'
        if past_rules:
            past = f'flagged {flagged}'
            failures.append(f'{case.label}: listed miss is flagged by {flagged}, take it off the list')
        if margin > 0:
            past = f'margin {margin}, {past}'
    elif margin > 0:
        past = f'margin {margin}, ' + (f'flagged {flagged}' if past_rules else 'clean')
    elif any(owns(case, rule) for rule in past_rules):
        past = f'flagged {flagged}'
    elif past_rules:
        past = f'flagged only {flagged}'
        failures.append(f'{case.label}: case {STEP} nm past is {past}')
    else:
        past = 'clean'
        failures.append(f'{case.label}: case {STEP} nm past is not flagged')
    return at, past, failures


# table

def format_table(rows):
    header = ('rule', 'kind', 'layers', 'file', 'kit', 'at value', f'{STEP} nm past')
    lines = [header]
    for case, at, past in rows:
        lines.append((case.rule, case.kind, ' '.join(case.layers), str(case.value), str(case.kit), at, past))
    widths = [max(len(line[i]) for line in lines) for i in range(len(header))]
    text = ['  '.join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return '\n'.join(text)


def check(tech_path, deck=None, build=ROOT / 'build'):
    if deck is None:
        if not os.environ.get('PDK_ROOT'):
            raise TechRuleError('PDK_ROOT is not set')
        deck = Path(os.environ['PDK_ROOT']) / DECK
    tech = load_tech(tech_path)
    cases = read_cases(tech)

    work = Path(build) / 'tech_rules'
    gds = work / 'tech_rules.gds'
    report = work / 'tech_rules.lyrdb'
    regions = write_layout(tech, cases, gds)
    run_deck(deck, gds, report)
    hits = assign(read_report(report), regions)

    rows = []
    failures = []
    for index, case in enumerate(cases):
        at, past, problems = verdict(case, hits[(index, False)], hits[(index, True)])
        rows.append((case, at, past))
        failures += problems

    misses = sorted({case.rule for case in cases if case.rule in EXPECTED_MISSES})
    text = [f'Rule test of {Path(tech_path).name} against {Path(deck).name}',
            'Values in nm, areas in nm2.', '', format_table(rows)]
    if misses:
        text += ['', 'Listed misses:'] + [f'  {rule}: {EXPECTED_MISSES[rule]}' for rule in misses]
    if failures:
        text += ['', 'Failures:'] + [f'  {failure}' for failure in failures]
    else:
        text += ['', 'No failures.']
    text = '\n'.join(text) + '\n'

    out = Path(build) / 'reports' / 'tech_rules.txt'
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text, failures


def main(argv):
    tech_path = argv[1] if len(argv) > 1 else ROOT / 'tech' / 'sky130a_hd.py'
    try:
        text, failures = check(tech_path)
    except TechRuleError as error:
        print(f'tech rule check failed: {error}', file=sys.stderr)
        return 2
    print(text, end='')
    return 1 if failures else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
