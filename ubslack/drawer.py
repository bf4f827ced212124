import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import template as t
from .cellview import SUPPLIES
from .netlist import NetlistError, read_subckt

ROWS = ('n', 'p')
RAILS = {'n': 'VGND', 'p': 'VPWR'}

# outer diffusion edges of the hd row, which the devices grow from towards the channel; the p edge
# rises as far as the kit's cells draw it where a wide pfet needs diff/tap.8 inside the nwell
NDIFF_EDGE = 235
PDIFF_EDGE = 2460
PDIFF_EDGE_HIGHEST = 2485
NWELL_ENCLOSURE = t.KIT['difftap.8']

# mcon rows on the first and last li1 track inside the row
MCON_TRACK = {'n': 1, 'p': 6}

# top of a crossing's li1, li.3 below the middle li1 rail, which the stitcher cuts for it
CROSSING_TOP = t.ROW_HEIGHT - t.LI1_RAIL_HALF - t.KIT['li.3']


class DrawError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rules:
    licon: int = t.KIT['licon.1']
    licon_gate: int = t.KIT['licon.11']
    diff_enclosure: int = t.KIT['licon.5c']
    break_enclosure: int = t.KIT['licon.5a']
    diff_space: int = t.KIT['difftap.3']
    poly_space: int = t.KIT['poly.2']
    poly_side: int = t.KIT['licon.8']
    poly_end: int = t.KIT['licon.8a']
    gate_extension: int = t.KIT['poly.8']
    poly_diff_space: int = t.KIT['poly.4']
    ndiff_poly_contact: int = t.KIT['licon.14']
    pdiff_poly_contact: int = t.technology.min_spacing[(t.technology.l_pdiffusion, t.technology.l_poly_contact)]
    li_space: int = t.KIT['li.3']
    li_end: int = t.LICON_LI1_END
    mcon: int = t.KIT['ct.1']
    met1_space: int = t.KIT['m1.2']
    met1_end: int = t.KIT['m1.5']
    met1_side: int = 30
    # Magic's poly.7 asks for 0.25 um of diffusion on each side of a gate, also between two
    # stacked gates, which is more than poly.2
    diff_overhang: int = 250

    def space(self, layer):
        return {'poly': self.poly_space, 'li1': self.li_space, 'diff': self.diff_space}.get(layer)


RULES = Rules()


@dataclasses.dataclass
class Shape:
    layer: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int
    group: object = None

    def moved(self, dx):
        return dataclasses.replace(self, x0=self.x0 + dx, x1=self.x1 + dx)


@dataclasses.dataclass
class Slot:
    kind: str
    index: int
    order: int
    floor_from: object = None
    step: int = 0
    stated: bool = False
    shapes: list = dataclasses.field(default_factory=list)
    x: int = None
    reason: str = None
    crossing: str = None
    on_track: bool = False

    @property
    def name(self):
        return f'{self.kind} {self.index}'


def nm(value):
    return round(value * 1000)


def pair(value, what):
    if isinstance(value, str):
        return {'n': value, 'p': value}
    if isinstance(value, list) and len(value) == 2 and all(isinstance(v, str) for v in value):
        return {'n': value[0], 'p': value[1]}
    raise DrawError(f'{what} must be one net or a pair of n and p nets, not {value!r}')


def track_y(j):
    return t.TRACK_Y0 + t.TRACK_PITCH_Y * j


class Drawer:

    def __init__(self, cell, source, schematic, rules=RULES, origin='source', devices=None, partial=False, align=None):
        self.cell = cell
        self.source = source
        self.rules = rules
        self.origin = origin
        try:
            self.ports, self.devices = read_subckt(schematic, cell)
        except NetlistError as error:
            raise DrawError(str(error)) from None
        self.nets = set(self.ports)
        for device in self.devices:
            self.nets.update((device['drain'], device['gate'], device['source']))

        # a half of a double-height cell draws part of the schematic's devices
        if devices is not None:
            absent = sorted(set(devices) - {d['name'] for d in self.devices})
            if absent:
                raise DrawError(f'{origin}: the schematic of {cell} lacks {", ".join(absent)}')
            self.devices = [d for d in self.devices if d['name'] in devices]
        self.restricted = devices is not None
        self.half = self.restricted or partial
        self.partial = partial
        self.align = dict(align or {})
        self.shift = 0
        self.shapes = []

    def fail(self, message):
        raise DrawError(f'{self.origin}: {message}')

    def known(self, net, where):
        if net not in self.nets:
            self.fail(f'{where} names net {net}, which the schematic of {self.cell} lacks')
        return net

    # source

    def read_columns(self):
        items = self.source.get('columns')
        if not items:
            self.fail('no columns')
        self.nodes, self.gates, self.sequence = [], [], []
        expect, broken = 'node', None
        for item in items:
            if 'break' in item:
                if expect != 'gate' or broken is not None:
                    self.fail('a break must stand between two nodes')
                broken = item
                continue
            kind = 'node' if 'node' in item else 'gate' if 'gate' in item else None
            if kind is None:
                self.fail(f'column {item} is neither a node, a gate nor a break')
            if kind != ('node' if broken is not None else expect):
                self.fail(f'item {len(self.sequence) + 1}, a {kind}, is out of turn')
            if kind == 'node':
                i = len(self.nodes)
                where = f'node {i}'
                rows = self.item_rows(item, where)
                nets = pair(item['node'], where)
                if rows != ROWS:
                    if nets['n'] != nets['p']:
                        self.fail(f'{where} lies in the {rows[0]} row only and takes one net')
                    nets = {row: nets[row] if row in rows else None for row in ROWS}
                for net in nets.values():
                    if net is not None:
                        self.known(net, where)
                contact = item.get('contact', True)
                if contact not in (True, False, *ROWS):
                    self.fail(f'{where}: contact is true, false, "n" or "p", not {contact!r}')
                if contact in ROWS and contact not in rows:
                    self.fail(f'{where} has no {contact} diffusion to contact')
                contacts = rows if contact is True else () if contact is False else (contact,)
                lane = item.get('lane', False)
                if lane not in (True, False, 'left'):
                    self.fail(f'{where}: lane is true, false or "left", not {lane!r}')
                step = item.get('step')
                cut = ()
                if broken is not None:
                    cut = self.item_rows(broken, f'the break before {where}')
                    step = broken.get('step')
                    broken = None
                elif self.gates and self.gates[-1]['right'] is None:
                    self.gates[-1]['right'] = i
                jog = item.get('jog')
                if jog is not None:
                    self.known(jog, where)
                    if lane:
                        self.fail(f'{where} has a lane and a jog, and takes one of them')
                if item.get('track', False) not in (True, False, 'lane'):
                    self.fail(f'{where}: track is true, false or "lane", not {item["track"]!r}')
                self.nodes.append({'nets': nets, 'rows': rows, 'contacts': contacts, 'lane': lane, 'jog': jog,
                                   'track': item.get('track', False),
                                   'step': step, 'cut': cut})
                self.sequence.append(('node', i))
                expect = 'gate'
            else:
                k = len(self.gates) + 1
                where = f'gate {k}'
                rows = self.item_rows(item, where)
                nets = pair(item['gate'], where)
                for net in nets.values():
                    self.known(net, where)
                contact = item.get('contact')
                contacts = item.get('contacts')
                if nets['n'] != nets['p']:
                    if rows != ROWS:
                        self.fail(f'{where} holds one device and takes one net')
                    if contact is not None:
                        self.fail(f'{where} has split nets, whose contacts are given as contacts = {{n = ..., p = ...}}')
                elif contacts is not None:
                    self.fail(f'{where} has one net and takes one contact')
                if contacts is None:
                    contacts = {'both': contact} if contact else {}
                for contact in contacts.values():
                    if contact.get('shift') not in (None, 'left', 'right'):
                        self.fail(f'{where}: shift is "left" or "right", not {contact["shift"]!r}')
                if item.get('track', False) not in (True, False):
                    self.fail(f'{where}: track is true or false, not {item["track"]!r}')
                self.gates.append({'nets': nets, 'rows': rows, 'contacts': contacts, 'step': item.get('step'),
                                   'track': item.get('track', False),
                                   'left': len(self.nodes) - 1, 'right': None})
                self.sequence.append(('gate', k))
                expect = 'node'
        if expect != 'gate' or broken is not None:
            self.fail('the columns must end with a node')

        self.link_rows()

        # a contact that joins the next gate makes one poly group of both
        self.group_of = {}
        for k, gate in enumerate(self.gates, 1):
            self.group_of.setdefault(k, k)
            if gate['contacts'].get('both', {}).get('join') == 'next':
                following = self.gates[k] if k < len(self.gates) else None
                if following is None or following['left'] != gate['right']:
                    self.fail(f'gate {k} joins a next gate across a node, and there is none')
                if following['nets'] != gate['nets']:
                    self.fail(f'gate {k} joins gate {k + 1}, which has another net')
                if following['contacts']:
                    self.fail(f'gate {k + 1} is joined to gate {k} and has no contact of its own')
                self.group_of[k + 1] = self.group_of[k]

    def item_rows(self, item, where):
        row = item.get('row')
        if row is None:
            return ROWS
        if row not in ROWS:
            self.fail(f'{where}: row is "n" or "p", not {row!r}')
        return (row,)

    def link_rows(self):
        # how each row passes from one node to the next, through a device ('gate'), as one
        # diffusion under no gate ('run'), or not at all ('cut')
        self.links = {row: [] for row in ROWS}
        self.piece = {row: {} for row in ROWS}
        between = {g['left']: (k, g) for k, g in enumerate(self.gates, 1) if g['right'] is not None}
        for i in range(len(self.nodes) - 1):
            left, right = self.nodes[i], self.nodes[i + 1]
            k, gate = between.get(i, (None, None))
            for row in ROWS:
                present = left['nets'][row] is not None and right['nets'][row] is not None
                if gate is not None and row in gate['rows']:
                    if not present:
                        self.fail(f'gate {k} has a device in the {row} row, where node {i if left["nets"][row] is None else i + 1} '
                                  f'has no diffusion')
                    link = 'gate'
                elif row in right['cut'] or not present:
                    link = 'cut'
                elif left['nets'][row] == right['nets'][row]:
                    link = 'run'
                elif gate is None:
                    self.fail(f'the break before node {i + 1} leaves the {row} row running on from '
                              f'{left["nets"][row]} to {right["nets"][row]}')
                else:
                    link = 'cut'
                self.links[row].append(link)

        for row in ROWS:
            piece = 0
            for i, node in enumerate(self.nodes):
                if i and self.links[row][i - 1] == 'cut':
                    piece += 1
                if node['nets'][row] is None:
                    continue
                self.piece[row][i] = piece
                sides = [self.link(row, i, -1), self.link(row, i, 1)]
                if not {'gate', 'run'} & set(sides):
                    self.fail(f'node {i} has no device beside it in the {row} row')
                # a strip end needs its contact
                if ('cut' in sides or None in sides) and row not in node['contacts']:
                    self.fail(f'node {i} ends a strip in the {row} row and needs its contact there')

    def link(self, row, i, side):
        # the link of node i to its left (-1) or right (+1) neighbour, None at the cell edge
        j = i if side > 0 else i - 1
        return self.links[row][j] if 0 <= j < len(self.links[row]) else None

    def match_devices(self):
        unused = list(self.devices)
        self.widths = {}
        self.length = None
        for k, gate in enumerate(self.gates, 1):
            left, right = self.nodes[gate['left']], self.nodes[gate['right']]
            lengths = set()
            for row in gate['rows']:
                kind = 'nfet' if row == 'n' else 'pfet'
                want = (gate['nets'][row], {left['nets'][row], right['nets'][row]})
                found = next((d for d in unused if kind in d['model'] and d['gate'] == want[0]
                              and {d['drain'], d['source']} == want[1]), None)
                if found is None:
                    article = 'an' if kind == 'nfet' else 'a'
                    lacks = 'lacks or the other half draws' if self.restricted else 'lacks'
                    self.fail(f'gate {k} asks for {article} {kind} with gate {want[0]} between {left["nets"][row]} '
                              f'and {right["nets"][row]}, which the schematic of {self.cell} {lacks}')
                unused.remove(found)
                self.widths[(k, row)] = nm(found['w'])
                lengths.add(nm(found['l']))
            if len(lengths) != 1:
                self.fail(f'gate {k} joins devices of different lengths')
            self.length = self.length or lengths.pop()
        self.unused = [d['name'] for d in unused]
        if unused and not self.partial:
            self.fail(f'the schematic\'s {", ".join(self.unused)} not drawn')
        self.used_nets = {net for d in self.devices if d['name'] not in self.unused
                          for net in (d['drain'], d['gate'], d['source'])}

    # rows and levels

    def rows_and_levels(self):
        r = self.rules
        widths = {row: [w for (k, side), w in self.widths.items() if side == row] for row in ROWS}
        for row in ROWS:
            if not widths[row]:
                self.fail(f'the columns hold no device in the {row} row')
        self.row_widths = widths
        wide_n, wide_p = max(widths['n']), max(widths['p'])
        self.pdiff_edge = max(PDIFF_EDGE, t.NWELL[0] + NWELL_ENCLOSURE + wide_p)
        if self.pdiff_edge > PDIFF_EDGE_HIGHEST:
            self.fail(f'a pfet of {wide_p} nm does not fit the p row inside the nwell')
        self.strip_y = {'n': (NDIFF_EDGE, NDIFF_EDGE + wide_n), 'p': (self.pdiff_edge - wide_p, self.pdiff_edge)}
        self.poly_rows = {k: self.local_rows(k) for k, gate in enumerate(self.gates, 1) if gate['contacts']}

        # diffusion contacts as near their rail as licon.5c allows while their li1 still covers the mcon row
        half = r.mcon // 2
        self.mcon_y = {row: track_y(MCON_TRACK[row]) - half for row in ROWS}
        rail_clear = t.MET1_RAIL_HALF + r.met1_space + r.met1_side
        if self.mcon_y['n'] < rail_clear or self.mcon_y['p'] + r.mcon > t.ROW_HEIGHT - rail_clear:
            self.fail('the mcon rows come within m1.2 of the rails')
        n_contact = max(NDIFF_EDGE + r.diff_enclosure, self.mcon_y['n'] - r.li_end)
        p_contact = min(self.pdiff_edge - r.diff_enclosure - r.licon, self.mcon_y['p'] + r.li_end)
        narrow_n, narrow_p = min(widths['n']), min(widths['p'])
        if n_contact + r.licon + r.diff_enclosure > NDIFF_EDGE + narrow_n:
            self.fail(f'an nfet of {narrow_n} nm has no room for its contact over the mcon row')
        if p_contact - r.diff_enclosure < self.pdiff_edge - narrow_p:
            self.fail(f'a pfet of {narrow_p} nm has no room for its contact over the mcon row')
        self.contact_y = {'n': n_contact, 'p': p_contact}
        self.pad_y = {row: (y - r.li_end, y + r.licon + r.li_end) for row, y in self.contact_y.items()}

    def diffusion_y(self, row, width):
        return (NDIFF_EDGE, NDIFF_EDGE + width) if row == 'n' else (self.pdiff_edge - width, self.pdiff_edge)

    def local_rows(self, k):
        # the contact rows of a gate keep their spacing from the diffusion of the nodes beside it
        # and beside its neighbours, so that a column of narrow devices can take a split gate
        r = self.rules
        # neighbours across a break stand too far off to matter
        gate = self.gates[k - 1]
        span = [k]
        if k > 1 and self.gates[k - 2]['right'] == gate['left']:
            span.append(k - 1)
        if k < len(self.gates) and self.gates[k]['left'] == gate['right']:
            span.append(k + 1)
        if gate['contacts'].get('both', {}).get('join') == 'next':
            span.append(k + 2)
        wide = {}
        for row in ROWS:
            found = []
            for j in span:
                if not 1 <= j <= len(self.gates):
                    continue
                for i in (self.gates[j - 1]['left'], self.gates[j - 1]['right']):
                    if i is not None and self.nodes[i]['nets'][row] is not None:
                        beside = [(g, gate) for g, gate in enumerate(self.gates, 1)
                                  if i in (gate['left'], gate['right']) and row in gate['rows']]
                        found.append(self.node_width(i, row, beside))
            wide[row] = max(found, default=min(self.row_widths[row]))
        bottom = NDIFF_EDGE + wide['n'] + r.ndiff_poly_contact
        top = self.pdiff_edge - wide['p'] - r.pdiff_poly_contact - r.licon
        if top < bottom:
            self.fail(f'gate {k} has no room for a poly contact between the diffusions ({bottom} nm to {top} nm)')
        return {'bottom': bottom, 'middle': (bottom + top) // 10 * 5, 'top': top}

    def contact_level(self, k, side):
        gate = self.gates[k - 1]
        default = 'bottom' if side == 'n' or gate['rows'] == ('n',) else 'top'
        name = gate['contacts'][side].get('row', default)
        rows = self.poly_rows[k]
        if name not in rows:
            self.fail(f'gate {k} names row {name}; the rows are {", ".join(rows)}')
        return rows[name]

    # slots

    def build_slots(self):
        self.slots = []
        self.contact_slot = {}
        self.lane_slot = {}
        self.node_slot = {}
        self.gate_slot = {}
        default = nm(self.source['step']) if 'step' in self.source else 0

        def add(kind, index, floor_from, step=None, floating=False):
            # a lane or a shifted contact starts from its own node or gate, with no step
            stated = step is not None
            step = 0 if floating else nm(step) if stated else default
            slot = Slot(kind, index, len(self.slots), floor_from, step, stated)
            self.slots.append(slot)
            return slot

        previous = None
        for kind, index in self.sequence:
            if kind == 'node':
                node = self.nodes[index]
                # a lane on the left is placed ahead of its node, from the column before it, so that
                # at a strip's start it stands in the break rather than between the node and its gate
                if node['lane'] == 'left':
                    self.lane_slot[index] = add('lane', index, previous, floating=True)
                slot = add('node', index, previous or self.lane_slot.get(index), node['step'])
                slot.on_track = node['track'] is True
                self.node_slot[index] = slot
                if node['lane'] is True or node['jog'] is not None:
                    self.lane_slot[index] = add('lane', index, slot, floating=True)
                if index in self.lane_slot:
                    self.lane_slot[index].on_track = node['track'] == 'lane'
            else:
                gate = self.gates[index - 1]
                shifted = {side: contact['shift'] for side, contact in gate['contacts'].items()
                           if contact.get('shift') and contact.get('join') != 'next'}
                # a contact shifted left is placed ahead of its gate, from the node before it
                for side, shift in shifted.items():
                    if shift == 'left':
                        self.contact_slot[(index, side)] = add('contact', index, previous, floating=True)
                slot = add('gate', index, previous, gate['step'])
                slot.on_track = gate['track']
                self.gate_slot[index] = slot
                for side, shift in shifted.items():
                    if shift == 'right':
                        self.contact_slot[(index, side)] = add('contact', index, slot, floating=True)
            previous = slot

    def endpoint(self, text, where):
        words = text.split() if isinstance(text, str) else []
        if len(words) not in (2, 3) or words[0] not in ('gate', 'lane', 'node') or not words[1].isdigit():
            self.fail(f'{where}: endpoint {text!r} is not "gate K", "gate K n", "gate K p", "node I n", '
                      f'"node I p" or "lane I"')
        index = int(words[1])
        if words[0] == 'gate':
            side = words[2] if len(words) == 3 else 'both'
            if index not in self.gate_slot or side not in self.gates[index - 1]['contacts']:
                self.fail(f'{where}: gate {index} has no {"" if side == "both" else side + " "}contact')
            return ('gate', index, side)
        if words[0] == 'node':
            row = words[2] if len(words) == 3 else None
            if index not in self.node_slot or row not in self.nodes[index]['contacts']:
                self.fail(f'{where}: node {index} has no {row or ""} contact'.replace('  ', ' '))
            return ('node', index, row)
        if len(words) == 3 or index not in self.lane_slot:
            self.fail(f'{where}: node {index} has no lane')
        return ('lane', index, None)

    def jog(self, i):
        return self.nodes[i]['jog'] is not None

    def end_net(self, end):
        kind, index, side = end
        if kind == 'gate':
            return self.gates[index - 1]['nets'][side if side in ROWS else 'n']
        if kind == 'lane':
            return self.lane_net(index)
        return self.nodes[index]['nets'][side]

    def lane_net(self, i):
        # a lane joins its node's contacts, in both rows or in the one row of a one-row node, and
        # a jog carries its own net
        node = self.nodes[i]
        if node['jog'] is not None:
            return node['jog']
        nets = {node['nets'][row] for row in node['contacts']}
        if len(nets) != 1 or (node['rows'] == ROWS and set(node['contacts']) != set(ROWS)):
            self.fail(f'node {i} has a lane but not one net contacted in both rows or in its one row')
        return nets.pop()

    def read_track_wire(self, wire, where, least):
        net = self.known(wire.get('net', ''), where)
        track = wire.get('track')
        if not isinstance(track, int) or not 1 <= track <= 6:
            self.fail(f'{where} needs a track from 1 to 6')
        ends = [self.endpoint(e, where) for e in wire.get('between', [])]
        if len(ends) < least:
            self.fail(f'{where} needs {"two" if least == 2 else least} endpoints or more in between')
        for end in ends:
            if self.end_net(end) != net:
                self.fail(f'{where} carries {net} but its end {end[0]} {end[1]} is {self.end_net(end)}')
        return {'net': net, 'track': track, 'ends': ends}

    def read_wires(self):
        self.wires = [self.read_track_wire(wire, f'wire {n}', 2) for n, wire in enumerate(self.source.get('wire', []), 1)]
        self.met1_wires = [self.read_track_wire(row, f'met1 {n}', 2)
                           for n, row in enumerate(self.source.get('met1', []), 1) if 'track' in row]

        # a net that the other half uses rises to the top of the row on a track column
        self.crossing_ends = {}
        for n, crossing in enumerate(self.source.get('crossing', []), 1):
            where = f'crossing {n}'
            net = self.known(crossing.get('net', ''), where)
            end = self.endpoint(crossing.get('at', ''), where)
            if self.end_net(end) != net:
                self.fail(f'{where} carries {net} but its end {end[0]} {end[1]} is {self.end_net(end)}')
            if net in self.crossing_ends:
                self.fail(f'{where}: {net} crosses twice')
            self.crossing_ends[net] = end
            self.end_slot(end).crossing = net

    def end_slot(self, end):
        kind, index, side = end
        if kind == 'gate':
            return self.contact_position(index, side)
        return self.node_slot[index] if kind == 'node' else self.lane_slot[index]

    def landing_track(self, wire, end):
        # a gate's contact reaches the channel tracks only, so a met1 wire on the first or last
        # track lands on the channel track beside it and runs to the wire in met1
        if end[0] == 'gate' and wire['track'] in MCON_TRACK.values():
            return 2 if wire['track'] == MCON_TRACK['n'] else 5
        return wire['track']

    def reaches(self, end):
        # the y spans that an end's li1 must cover, for its tracks and its crossing
        half = self.rules.mcon // 2
        spans = [(track_y(w['track']) - half, track_y(w['track']) + half) for w in self.wires if end in w['ends']]
        spans += [(track_y(self.landing_track(w, end)) - half, track_y(self.landing_track(w, end)) + half)
                  for w in self.met1_wires if end in w['ends']]
        if end in self.crossing_ends.values():
            spans.append((CROSSING_TOP - self.rules.licon, CROSSING_TOP))
        return spans

    def contact_position(self, k, side):
        # the slot that a gate's contact sits on, and its order along the row
        contact = self.gates[k - 1]['contacts'][side]
        if contact.get('join') == 'next':
            return self.node_slot[self.gates[k - 1]['right']]
        return self.contact_slot.get((k, side), self.gate_slot[k])

    def end_order(self, end):
        return self.end_slot(end).order

    # shapes of each slot, relative to its x

    def contact_shapes(self, k, side, contact, slot):
        r = self.rules
        net = self.gates[k - 1]['nets']['n' if side in ('both', 'n') else 'p']
        y = self.contact_level(k, side)
        group = ('gate', self.group_of[k], side)
        half = r.licon // 2
        shapes = [Shape('poly', net, -half - r.poly_side, y - r.poly_end, half + r.poly_side, y + r.licon + r.poly_end, group),
                  Shape('licon1', net, -half, y, half, y + r.licon, group)]

        # li1 rises to each track that a wire of this contact runs on, else it runs along the
        # column unless another net's wire passes within li.3 above or below
        low, high = y - r.li_end, y + r.licon + r.li_end
        spans = self.reaches(('gate', k, side))
        for bottom, top in spans:
            low, high = min(low, bottom), max(high, top)
        if spans:
            shapes.append(Shape('li1', net, -half, low, half, high, group))
        else:
            order = slot.order
            passing = [w for w in self.wires if w['net'] != net
                       and min(map(self.end_order, w['ends'])) < order < max(map(self.end_order, w['ends']))]
            clear = all(track_y(w['track']) - half - high >= r.li_space or low - track_y(w['track']) - half >= r.li_space
                        for w in passing)
            if clear:
                shapes.append(Shape('li1', net, -half, low, half, high, group))
            else:
                shapes.append(Shape('li1', net, -half - r.li_end, y, half + r.li_end, y + r.licon, group))
        return shapes

    def slot_shapes(self, slot):
        r = self.rules
        half = r.licon // 2
        gate_half = self.length // 2
        shapes = []
        if slot.kind == 'node':
            i = slot.index
            node = self.nodes[i]
            for row in node['contacts']:
                net = node['nets'][row]
                group = ('node', i)
                y = self.contact_y[row]
                shapes.append(Shape('dlicon', net, -half, y, half, y + r.licon, group))
                low, high = self.pad_y[row]
                if net in RAILS.values() and net != RAILS[row]:
                    self.fail(f'node {i} puts {net} in the {row} row, which has no {net} rail')
                if net == RAILS[row]:
                    low, high = (0, high) if row == 'n' else (low, t.ROW_HEIGHT)
                for bottom, top in self.reaches(('node', i, row)):
                    low, high = min(low, bottom), max(high, top)
                shapes.append(Shape('li1', net, -half, low, half, high, group))
                # a strip end at a break
                if 'cut' in (self.link(row, i, -1), self.link(row, i, 1)):
                    reach = half + r.break_enclosure
                    y0, y1 = self.strip_y[row]
                    shapes.append(Shape('diff', net, -reach, y0, reach, y1, ('strip', row, self.piece[row][i])))
            for k, gate in enumerate(self.gates, 1):
                if gate['right'] == i and gate['contacts'].get('both', {}).get('join') == 'next':
                    shapes += self.contact_shapes(k, 'both', gate['contacts']['both'], slot)
        elif slot.kind == 'gate':
            k = slot.index
            gate = self.gates[k - 1]
            bottom = NDIFF_EDGE - r.gate_extension
            top = self.pdiff_edge + r.gate_extension
            if gate['rows'] != ROWS:
                bottom, top = self.gate_span(k)
                shapes.append(Shape('poly', gate['nets']['n'], -gate_half, bottom, gate_half, top, ('gate', self.group_of[k], 'both')))
            elif gate['nets']['n'] == gate['nets']['p']:
                shapes.append(Shape('poly', gate['nets']['n'], -gate_half, bottom, gate_half, top, ('gate', self.group_of[k], 'both')))
            else:
                cut = self.split_cut(k)
                shapes.append(Shape('poly', gate['nets']['n'], -gate_half, bottom, gate_half, cut[0], ('gate', self.group_of[k], 'n')))
                shapes.append(Shape('poly', gate['nets']['p'], -gate_half, cut[1], gate_half, top, ('gate', self.group_of[k], 'p')))
            for side, contact in gate['contacts'].items():
                if contact.get('join') == 'next' or contact.get('shift'):
                    continue
                shapes += self.contact_shapes(k, side, contact, slot)
        elif slot.kind == 'contact':
            k = slot.index
            for side, contact in self.gates[k - 1]['contacts'].items():
                if self.contact_slot.get((k, side)) is slot:
                    shapes += self.contact_shapes(k, side, contact, slot)
        elif slot.kind == 'lane' and self.jog(slot.index):
            # a jog is a vertical li1 of another net beside a node, between the tracks of its wires
            i = slot.index
            spans = self.reaches(('lane', i, None))
            if not spans:
                self.fail(f'the jog of {self.nodes[i]["jog"]} beside node {i} has no wires')
            shapes.append(Shape('li1', self.nodes[i]['jog'], -half, min(low for low, _ in spans), half,
                                max(high for _, high in spans), ('lane', i)))
        elif slot.kind == 'lane':
            i = slot.index
            net = self.lane_net(i)
            spans = [self.pad_y[row] for row in self.nodes[i]['contacts']] + self.reaches(('lane', i, None))
            low, high = min(y for y, _ in spans), max(y for _, y in spans)
            shapes.append(Shape('li1', net, -half, low, half, high, ('node', i)))
        return shapes + self.landings(slot)

    def landings(self, slot):
        # the mcons and met1 landings of the wires that end on this slot take part in the
        # placement, so that mcons keep ct.2 and landings of different nets keep m1.2
        r = self.rules
        half = r.mcon // 2
        body = t.KIT['m1.1'] // 2
        shapes = []
        for n, wire in enumerate(self.met1_wires):
            y = track_y(wire['track'])
            for end in wire['ends']:
                if self.end_slot(end) is not slot:
                    continue
                group = ('met1', wire['net'])
                landing = track_y(self.landing_track(wire, end))
                shapes.append(Shape('mcon', wire['net'], -half, landing - half, half, landing + half, ('mcon', n, end)))
                shapes.append(Shape('met1', wire['net'], -half - r.met1_end, landing - half - r.met1_side,
                                    half + r.met1_end, landing + half + r.met1_side, group))
                if landing != y:
                    shapes.append(Shape('met1', wire['net'], -half - r.met1_side, min(y, landing) - body,
                                        half + r.met1_side, max(y, landing) + body, group))
        return shapes

    def gate_span(self, k):
        # the poly of a one-row gate ends poly.8 past its own strip, or at the far end of a
        # contact pad that it reaches, and so never crosses the other row's diffusion
        r = self.rules
        row = self.gates[k - 1]['rows'][0]
        levels = [self.contact_level(k, side) for side in self.gates[k - 1]['contacts']]
        if k > 1 and self.gates[k - 2]['contacts'].get('both', {}).get('join') == 'next':
            levels.append(self.contact_level(k - 1, 'both'))
        if row == 'n':
            return NDIFF_EDGE - r.gate_extension, max([self.strip_y['n'][1] + r.gate_extension]
                                                       + [y + r.licon + r.poly_end for y in levels])
        return min([self.strip_y['p'][0] - r.gate_extension] + [y - r.poly_end for y in levels]), self.pdiff_edge + r.gate_extension

    def split_cut(self, k):
        # a split gate's poly stops at its n contact's pad and starts again at its p contact's pad
        contacts = self.gates[k - 1]['contacts']
        if set(contacts) != {'n', 'p'}:
            self.fail(f'gate {k} has split nets and needs an n and a p contact')
        n_top = self.contact_level(k, 'n') + self.rules.licon + self.rules.poly_end
        p_bottom = self.contact_level(k, 'p') - self.rules.poly_end
        if p_bottom - n_top < self.rules.poly_space:
            self.fail(f'gate {k}: its n and p contacts leave {p_bottom - n_top} nm of poly.2 between them')
        return n_top, p_bottom

    # placement

    def clearance(self, placed, new):
        # the x that the new shape needs so as to keep its rule from a placed one, and the rule
        r = self.rules
        if placed.group == new.group:
            return None
        layers = {placed.layer, new.layer}
        if layers == {'poly'}:
            space, rule = r.poly_space, 'poly.2'
        elif layers == {'li1'}:
            space, rule = r.li_space, 'li.3'
        elif layers == {'diff'} and placed.group[1] == new.group[1]:
            space, rule = r.diff_space, 'difftap.3 with licon.5a'
        elif layers == {'dlicon', 'poly'}:
            space, rule = r.licon_gate, 'licon.11'
        elif layers == {'met1'}:
            space, rule = r.met1_space, 'm1.2'
        elif layers == {'mcon'}:
            space, rule = t.MCON_SPACE, 'ct.2'
        else:
            return None
        if new.y0 - placed.y1 >= space or placed.y0 - new.y1 >= space:
            return None
        return placed.x1 + space - new.x0, rule

    def stacked_step(self, slot):
        # a node without contacts holds its two gates apart by poly.7, which is more than poly.2
        before = slot.floor_from
        if before is None:
            return None
        node = self.nodes[slot.index] if slot.kind == 'node' else self.nodes[before.index] if before.kind == 'node' else None
        if {before.kind, slot.kind} == {'node', 'gate'} and not node['contacts']:
            return before.x + (self.length + self.rules.diff_overhang) // 2, 'poly.7'
        return None

    def width_step(self, slot):
        # where a node joins devices of different widths, the wider device keeps poly.7 of diffusion
        # at its own width and the narrower gate keeps poly.4 from it, which holds the gates apart
        if slot.kind != 'gate':
            return None
        k = slot.index
        gate = self.gates[k - 1]
        for row in gate['rows']:
            before = next((j for j, g in enumerate(self.gates, 1) if g['right'] == gate['left'] and row in g['rows']), None)
            if before is not None and self.widths[(before, row)] != self.widths[(k, row)]:
                r = self.rules
                return self.gate_slot[before].x + self.length + r.poly_diff_space + r.diff_overhang, 'poly.4 and poly.7 at a width step'
        return None

    def place(self):
        placed = []
        for slot in self.slots:
            shapes = self.slot_shapes(slot)
            floor = needed = 0 if slot.floor_from is None else slot.floor_from.x + slot.step
            reason = None
            candidates = [self.stacked_step(slot), self.width_step(slot)]
            if slot.kind == 'gate':
                candidates += [(c.x, 'its contact shifted left') for (k, _), c in self.contact_slot.items()
                               if k == slot.index and c.order < slot.order]
            candidates += [self.clearance(other, shape) for shape in shapes for other in placed]
            for candidate in candidates:
                if candidate is not None and candidate[0] > needed:
                    needed, reason = candidate
            if slot.crossing is not None or slot.on_track:
                needed, reason = self.on_track(slot, needed, reason)
            if slot.stated and needed > floor:
                self.fail(f'{slot.name} is stated {slot.step / 1000:.3f} um from {slot.floor_from.name}, '
                          f'but needs {(needed - slot.floor_from.x) / 1000:.3f} um for {reason}')
            slot.x = needed
            slot.reason = reason
            slot.shapes = [s.moved(needed) for s in shapes]
            placed += slot.shapes

    def on_track(self, slot, needed, reason):
        # a crossing, or a column that asks for it, stands on an li1 track of the finished cell;
        # a crossing stands no further left than the other half's crossing of the same net
        if self.shift is None:
            return needed, reason
        least = self.align.get(slot.crossing)
        if least is not None and least - self.shift > needed:
            needed, reason = least - self.shift, f'the other half\'s crossing of {slot.crossing}'
        final = needed + self.shift
        track = t.TRACK_X0 + math.ceil((final - t.TRACK_X0) / t.SITE_WIDTH) * t.SITE_WIDTH
        if track != final:
            reason = f'the li1 track of its crossing of {slot.crossing}' if slot.crossing else 'its li1 track'
        return track - self.shift, reason

    def margins(self):
        r = self.rules
        return {'diff': r.diff_space // 2, 'poly': r.poly_space // 2, 'li1': r.li_space // 2, 'met1': r.met1_space // 2}

    def left_shift(self, shapes):
        margins = self.margins()
        return max(margins.get(s.layer, 0) - s.x0 for s in shapes)

    def place_all(self):
        # the cell's left edge is found from the drawing without its crossings, and the columns
        # are placed again with the crossings on tracks of the finished cell; a crossing on the
        # first column then leaves room at the edge rather than moving the edge with it
        self.shift = None
        self.place()
        self.shapes = []
        self.draw()
        self.shift = self.left_shift(self.shapes)
        if self.crossing_ends or any(slot.on_track for slot in self.slots):
            self.place()
            self.shapes = []
            self.draw()
        self.place_in_cell()
        self.crossings = {net: self.end_slot(end).x for net, end in self.crossing_ends.items()}

    # drawing

    def box(self, layer, net, x0, y0, x1, y1):
        self.shapes.append(Shape(layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def draw(self):
        r = self.rules
        half = r.licon // 2
        gate_half = self.length // 2
        for slot in self.slots:
            for shape in slot.shapes:
                layer = 'licon1' if shape.layer == 'dlicon' else shape.layer
                if shape.layer != 'diff':
                    self.box(layer, shape.net, shape.x0, shape.y0, shape.x1, shape.y1)
        x = {('node', i): s.x for i, s in self.node_slot.items()}
        x.update({('gate', k): s.x for k, s in self.gate_slot.items()})

        # diffusion, a box under each device and one over each node reaching its gates, the
        # next node where the row runs on, or its strip ends
        for row in ROWS:
            for k in range(1, len(self.gates) + 1):
                if (k, row) not in self.widths:
                    continue
                y0, y1 = self.diffusion_y(row, self.widths[(k, row)])
                self.box('diff', '', x[('gate', k)] - gate_half, y0, x[('gate', k)] + gate_half, y1)
            for i, node in enumerate(self.nodes):
                if node['nets'][row] is None:
                    continue
                beside = [(k, g) for k, g in enumerate(self.gates, 1) if i in (g['left'], g['right']) and row in g['rows']]
                wide = self.node_width(i, row, beside)
                y0, y1 = self.diffusion_y(row, wide)
                ends = []
                for side, facing, edge in ((-1, 'right', gate_half), (1, 'left', -gate_half)):
                    link = self.link(row, i, side)
                    if link == 'gate':
                        ends.append(next(x[('gate', k)] + edge for k, g in beside if g[facing] == i))
                    elif link == 'run':
                        ends.append(x[('node', i + side)])
                    else:
                        enclosure = r.break_enclosure if link == 'cut' else r.diff_enclosure
                        ends.append(x[('node', i)] + side * (half + enclosure))

                # where the node is wider than a device beside it, the wider part stands poly.4 off
                # that device's gate, and the node runs on at the narrower width up to the gate
                narrow = min([self.widths[(k, row)] for k, _ in beside] + [wide])
                if narrow < wide:
                    low, high = self.diffusion_y(row, narrow)
                    self.box('diff', '', ends[0], low, ends[1], high)
                    for k, g in beside:
                        if self.widths[(k, row)] < wide:
                            if g['right'] == i:
                                ends[0] = max(ends[0], x[('gate', k)] + gate_half + r.poly_diff_space)
                            else:
                                ends[1] = min(ends[1], x[('gate', k)] - gate_half - r.poly_diff_space)
                self.box('diff', '', ends[0], y0, ends[1], y1)

        # poly from each shifted or joined contact to its gates
        for k, gate in enumerate(self.gates, 1):
            for side, contact in gate['contacts'].items():
                slot = self.contact_position(k, side)
                y = self.contact_level(k, side)
                net = gate['nets']['n' if side in ('both', 'n') else 'p']
                targets = [x[('gate', k)]]
                if contact.get('join') == 'next':
                    targets.append(x[('gate', k + 1)])
                for target in targets:
                    self.box('poly', net, slot.x, y - r.poly_end, target + (gate_half if target > slot.x else -gate_half),
                             y + r.licon + r.poly_end)

        # lanes joined to their node's contacts
        for i, slot in self.lane_slot.items():
            if self.jog(i):
                continue
            net = self.lane_net(i)
            for row in self.nodes[i]['contacts']:
                self.box('li1', net, x[('node', i)] - half, self.pad_y[row][0], slot.x + half, self.pad_y[row][1])

        # li1 wires on the tracks
        for wire in self.wires:
            ends = [self.end_x(e) for e in wire['ends']]
            y = track_y(wire['track'])
            self.box('li1', wire['net'], min(ends) - half, y - half, max(ends) + half, y + half)

        self.draw_met1(x)
        self.draw_met1_wires()

    def node_width(self, i, row, beside):
        # a node under no device of its row takes the narrowest device of its strip
        if beside:
            return max(self.widths[(k, row)] for k, _ in beside)
        piece = self.piece[row][i]
        widths = [self.widths[(k, row)] for k, g in enumerate(self.gates, 1)
                  if row in g['rows'] and self.piece[row].get(g['left']) == piece]
        if not widths:
            self.fail(f'node {i} lies on {row} diffusion that holds no device')
        return min(widths)

    def end_x(self, end):
        return self.end_slot(end).x

    def draw_met1(self, x):
        r = self.rules
        half = r.mcon // 2
        self.met1_columns = []
        for n, row in enumerate(self.source.get('met1', []), 1):
            where = f'met1 {n}'
            net = self.known(row.get('net', ''), where)
            if 'track' in row:
                continue
            if 'node' in row:
                i = row['node']
                node = self.nodes[i] if isinstance(i, int) and 0 <= i < len(self.nodes) else None
                if node is None or set(node['nets'].values()) != {net} or set(node['contacts']) != set(ROWS):
                    self.fail(f'{where}: node {i} is not {net} contacted in both rows')
                # placed on a track later, once the cell's origin is known
                self.met1_columns.append((net, x[('node', i)]))
                continue
            side = row.get('row')
            if side not in ROWS:
                self.fail(f'{where} needs row = "n" or "p"')
            nodes = row.get('nodes', [])
            if len(nodes) < 2:
                self.fail(f'{where} needs two nodes or more')
            for i in nodes:
                if not (isinstance(i, int) and 0 <= i < len(self.nodes)) or self.nodes[i]['nets'][side] != net \
                        or side not in self.nodes[i]['contacts']:
                    self.fail(f'{where}: node {i} has no {net} contact in the {side} row')
            y = self.mcon_y[side]
            for i in nodes:
                self.box('mcon', net, x[('node', i)] - half, y, x[('node', i)] + half, y + r.mcon)
            xs = [x[('node', i)] for i in nodes]
            self.box('met1', net, min(xs) - half - r.met1_end, y - r.met1_side, max(xs) + half + r.met1_end,
                     y + r.mcon + r.met1_side)

    def draw_met1_wires(self):
        # a met1 wire along a track, m1.1 wide; its mcons, landings and risers are drawn with the
        # slots that they end on
        r = self.rules
        half = r.mcon // 2
        body = t.KIT['m1.1'] // 2
        for wire in self.met1_wires:
            y = track_y(wire['track'])
            xs = [self.end_x(end) for end in wire['ends']]
            self.box('met1', wire['net'], min(xs) - half - r.met1_end, y - body, max(xs) + half + r.met1_end, y + body)

    def place_in_cell(self):
        r = self.rules
        half = r.mcon // 2
        margins = self.margins()
        shift = self.left_shift(self.shapes)
        if self.crossing_ends or any(slot.on_track for slot in self.slots):
            if shift > self.shift:
                self.fail('a shape drawn after placement moves the cell\'s left edge off its crossings\' tracks')
            shift = self.shift
        self.shapes = [s.moved(shift) for s in self.shapes]
        for slot in self.slots:
            slot.x += shift
            slot.shapes = [s.moved(shift) for s in slot.shapes]

        # a met1 column joining a node's two rows stands on the nearest li1 track
        for net, node in self.met1_columns:
            node += shift
            track = t.TRACK_X0 + round((node - t.TRACK_X0) / t.SITE_WIDTH) * t.SITE_WIDTH
            for row in ROWS:
                y = self.mcon_y[row]
                self.box('li1', net, min(node, track) - half, self.pad_y[row][0], max(node, track) + half, self.pad_y[row][1])
                self.box('mcon', net, track - half, y, track + half, y + r.mcon)
            self.box('met1', net, track - half - r.met1_end, self.mcon_y['n'] - r.met1_side,
                     track + half + r.met1_end, self.mcon_y['p'] + r.mcon + r.met1_side)

        right = max(s.x1 + margins.get(s.layer, 0) for s in self.shapes)
        sites = math.ceil(right / t.SITE_WIDTH)
        stated = self.source.get('sites')
        if stated is not None:
            if stated < sites:
                self.fail(f'the cell needs {sites} sites, more than the {stated} stated')
            sites = stated
        self.width = sites * t.SITE_WIDTH

    # checks on the drawing

    def regions(self, layer):
        by_net = {}
        for s in self.shapes:
            if s.layer == layer:
                by_net.setdefault(s.net, db.Region()).insert(db.Box(s.x0, s.y0, s.x1, s.y1))
        return by_net

    def check(self):
        r = self.rules
        rails = {'VGND': (-t.LI1_RAIL_HALF, t.LI1_RAIL_HALF), 'VPWR': (t.ROW_HEIGHT - t.LI1_RAIL_HALF, t.ROW_HEIGHT + t.LI1_RAIL_HALF)}
        for layer, space, rule in (('li1', r.li_space, 'li.3'), ('poly', r.poly_space, 'poly.2'), ('met1', r.met1_space, 'm1.2')):
            nets = self.regions(layer)
            if layer in ('li1', 'met1'):
                grow = 0 if layer == 'li1' else t.MET1_RAIL_HALF - t.LI1_RAIL_HALF
                for net, (y0, y1) in rails.items():
                    nets.setdefault(net, db.Region()).insert(db.Box(0, y0 - grow, self.width, y1 + grow))
            merged = {net: region.merged() for net, region in nets.items()}
            names = sorted(merged)
            for i, a in enumerate(names):
                for b in names[i + 1:]:
                    short = merged[a] & merged[b]
                    if not short.is_empty():
                        self.fail(f'{layer} of {a} and {b} touch near {short.bbox().center()}')
            everything = db.Region()
            for region in merged.values():
                everything += region
            gaps = everything.merged().isolated_check(space)
            if not gaps.is_empty():
                edge = next(iter(gaps.each())).first
                self.fail(f'{layer} breaks {rule} near ({edge.p1.x}, {edge.p1.y})')
        mcons = db.Region()
        for s in self.shapes:
            if s.layer == 'mcon':
                mcons.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
        gaps = mcons.merged().space_check(t.MCON_SPACE)
        if not gaps.is_empty():
            edge = next(iter(gaps.each())).first
            self.fail(f'mcons break ct.2 near ({edge.p1.x}, {edge.p1.y})')
        diff = db.Region()
        for s in self.shapes:
            if s.layer == 'diff':
                diff.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
        diff.merge()
        gaps = diff.isolated_check(r.diff_space)
        if not gaps.is_empty():
            edge = next(iter(gaps.each())).first
            self.fail(f'diffusion breaks difftap.3 near ({edge.p1.x}, {edge.p1.y})')
        poly = db.Region()
        for region in self.regions('poly').values():
            poly += region
        contacts = db.Region()
        for s in self.shapes:
            if s.layer == 'licon1' and not (db.Region(db.Box(s.x0, s.y0, s.x1, s.y1)) & diff).is_empty():
                contacts.insert(db.Box(s.x0, s.y0, s.x1, s.y1))
        if not (contacts & poly).is_empty() or not contacts.separation_check(poly, r.licon_gate).is_empty():
            self.fail('a diffusion contact comes within licon.11 of a gate')
        if min(s.x0 for s in self.shapes) < 0 or max(s.x1 for s in self.shapes) > self.width:
            self.fail('the drawing overruns the cell box')

    def labels(self):
        # each signal port is labelled on the first li1 of its net, and a crossing's net on the
        # top of its crossing, where the stitcher joins it, and a half labels only the ports it uses
        signals = [p for p in self.ports if p not in SUPPLIES and (not self.half or p in self.used_nets)]
        placed = []
        for net, x in self.crossings.items():
            placed.append((net, x, CROSSING_TOP - self.rules.licon // 2))
        for port in signals:
            if port in self.crossings:
                continue
            shape = next((s for s in self.shapes if s.layer == 'li1' and s.net == port), None)
            if shape is None:
                self.fail(f'port {port} has no li1')
            placed.append((port, (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2))
        return placed

    def run(self):
        self.read_columns()
        self.match_devices()
        self.rows_and_levels()
        self.build_slots()
        self.read_wires()
        self.place_all()
        self.check()
        self.label_points = self.labels()
        return self

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        for s in self.shapes:
            top.shapes(layout.layer(*t.LAYERS[s.layer])).insert(db.Box(s.x0, s.y0, s.x1, s.y1))
        for text, x, y in self.label_points:
            top.shapes(layout.layer(*t.LAYERS['li1_label'])).insert(db.Text(text, x, y))
        top.shapes(layout.layer(*t.LAYERS['pr_boundary'])).insert(db.Box(0, 0, self.width, t.ROW_HEIGHT))
        layout.write(str(path))


def load(path):
    path = Path(path)
    try:
        with path.open('rb') as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DrawError(f'{path} is missing') from None
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f'{path}: {error}') from None


def draw(cell, source, schematic, rules=RULES):
    if isinstance(source, (str, Path)):
        origin = Path(source).name
        source = load(source)
    else:
        origin = 'source'
    return Drawer(cell, source, schematic, rules, origin).run()


def main():
    parser = argparse.ArgumentParser(prog='python -m ubslack.drawer')
    parser.add_argument('cell')
    parser.add_argument('gds')
    parser.add_argument('--cells', default=str(Path(__file__).resolve().parent.parent / 'cells'))
    args = parser.parse_args()
    cells = Path(args.cells)
    try:
        drawing = draw(args.cell, cells / f'{args.cell}.layout', cells / f'{args.cell}.spice')
    except DrawError as error:
        sys.exit(str(error))
    drawing.write(args.gds)
    print(f'{args.cell}: {drawing.width / 1000:.2f} um wide')


if __name__ == '__main__':
    main()
