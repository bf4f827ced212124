import types
from pathlib import Path

import lclayout.graphrouter.pathfinder as pathfinder
import networkx as nx
import pytest
from lclayout import tech_util
from lclayout.layout.layers import l_metal1, l_poly, l_poly_contact, l_via1

from ubslack.lclayout_run import OFF_TRACK_VIA_COST, cover_conflicts, install, off_track_vias

# covers 330 nm wide, poly.2 apart when their vias are 540 nm apart
TECH = types.SimpleNamespace(
    via_size={l_poly_contact: 170},
    minimum_enclosure={(l_poly, l_poly_contact): 80},
    min_spacing={(l_poly, l_poly): 210},
    routing_grid_pitch_x=230,
    tracks=[170 + 340 * j for j in range(8)],
    unit_cell_height=2720,
)
REACH = 540


def node(x, y, layer=l_poly_contact, orientation=None):
    return orientation, (layer, (x, y))


def graph(*nodes):
    routing = nx.Graph()
    routing.add_nodes_from(nodes)
    return routing


@pytest.mark.parametrize('reverse', [False, True])
def test_vias_460_apart_conflict_both_ways(reverse):
    a, b = node(0, 0), node(460, 0)
    nodes = [b, a] if reverse else [a, b]
    assert cover_conflicts(graph(*nodes), TECH) == {a: {b}, b: {a}}


@pytest.mark.parametrize('reverse', [False, True])
@pytest.mark.parametrize('dx, dy, close', [
    (REACH - 1, 0, True),
    (REACH, 0, False),
    (0, REACH - 1, True),
    (0, REACH, False),
    (-(REACH - 1), 0, True),
    (0, -REACH, False),
    (REACH - 1, REACH - 1, True),
    (REACH - 1, REACH, False),
    (REACH, REACH - 1, False),
])
def test_limit_along_each_axis(dx, dy, close, reverse):
    a, b = node(1000, 1000), node(1000 + dx, 1000 + dy)
    nodes = [b, a] if reverse else [a, b]
    expected = {a: {b}, b: {a}} if close else {}
    assert cover_conflicts(graph(*nodes), TECH) == expected


@pytest.mark.parametrize('gaps', [(460, REACH), (REACH, 460)])
def test_unequal_gaps_in_a_row(gaps):
    a = node(0, 0)
    b = node(gaps[0], 0)
    c = node(gaps[0] + gaps[1], 0)
    close = (a, b) if gaps[0] < gaps[1] else (b, c)
    assert cover_conflicts(graph(a, b, c), TECH) == {close[0]: {close[1]}, close[1]: {close[0]}}


def test_other_layers_are_ignored():
    via = node(0, 0)
    others = [
        node(460, 0, layer=l_poly),
        node(0, 0, layer=l_poly, orientation='h'),
        node(0, 460, layer=l_metal1, orientation='v'),
        node(460, 460, layer=l_via1),
        (None, ('virtual', 'A', 0)),
        (l_poly_contact, (460, 0)),
    ]
    assert cover_conflicts(graph(via, *others), TECH) == {}


def test_orientation_does_not_matter():
    a, b = node(0, 0, orientation='h'), node(0, 460, orientation='v')
    assert cover_conflicts(graph(a, b), TECH) == {a: {b}, b: {a}}


@pytest.mark.parametrize('dx, close', [(REACH - 1, True), (REACH, False)])
def test_project_technology_reach(dx, close):
    tech = tech_util.load_tech_file(str(Path(__file__).resolve().parents[1] / 'tech' / 'sky130a_hd.py'))
    a, b = node(0, 0), node(dx, 0)
    assert bool(cover_conflicts(graph(a, b), tech)) == close


@pytest.mark.parametrize('missing', ['via_size', 'minimum_enclosure', 'min_spacing'])
def test_tech_without_a_cover_rule(missing):
    rules = dict(vars(TECH))
    rules[missing] = {}
    with pytest.raises(KeyError):
        cover_conflicts(graph(node(0, 0), node(460, 0)), types.SimpleNamespace(**rules))


def test_install_passes_merged_conflicts(monkeypatch):
    original = pathfinder.PathFinderGraphRouter.route
    calls = []

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None, **options):
        calls.append((self, graph, signals, reserved_nodes, node_conflict, options))
        return 'routes'

    a, b, far = node(0, 0), node(460, 0), node(2000, 0)
    wire = node(0, 0, layer=l_poly, orientation='h')
    routing = graph(a, b, far, wire)
    given = {a: {wire}, wire: {a}}
    signals = {'A': [a]}
    reserved = {'A': {a}}

    def virtual(n):
        return False

    with monkeypatch.context() as patch:
        patch.setattr(pathfinder.PathFinderGraphRouter, 'route', route)
        install(TECH)
        router = pathfinder.PathFinderGraphRouter(detail_router=None)
        assert router.route(routing, signals, reserved_nodes=reserved, node_conflict=given,
                            is_virtual_node_fn=virtual) == 'routes'
        assert router.route(routing, signals) == 'routes'
    assert pathfinder.PathFinderGraphRouter.route is original

    self, passed_graph, passed_signals, passed_reserved, conflicts, options = calls[0]
    assert self is router
    assert passed_graph is routing and passed_signals is signals and passed_reserved is reserved
    assert conflicts == {a: {wire, b}, b: {a}, wire: {a}}
    assert options == {'is_virtual_node_fn': virtual}
    assert given == {a: {wire}, wire: {a}}

    _, _, _, passed_reserved, conflicts, options = calls[1]
    assert passed_reserved is None
    assert conflicts == {a: {b}, b: {a}}
    assert options == {}
    assert len(calls) == 2


# mcons off the li1 tracks

def test_off_track_mcons():
    on_track = [node(0, 170, l_via1), node(460, 2550, l_via1), node(920, 0, l_via1), node(0, 2720, l_via1)]
    off_track = [node(230, 170, l_via1), node(460, 1020, l_via1), node(690, 1700, l_via1), node(0, 175, l_via1)]
    others = [node(230, 1020), node(230, 170, l_metal1, 'h')]
    assert set(off_track_vias(graph(*on_track, *off_track, *others), TECH)) == set(off_track)


def test_off_track_mcons_cost_more(monkeypatch):
    seen = {}

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None, **options):
        seen.update({(a, b): data['weight'] for a, b, data in graph.edges(data=True)})

    wire = node(230, 170, l_metal1, 'h')
    on_track, off_track = node(0, 170, l_via1), node(230, 170, l_via1)
    routing = nx.Graph()
    routing.add_edge(wire, on_track, weight=10)
    routing.add_edge(wire, off_track, weight=10)
    with monkeypatch.context() as patch:
        patch.setattr(pathfinder.PathFinderGraphRouter, 'route', route)
        install(TECH)
        pathfinder.PathFinderGraphRouter(detail_router=None).route(routing, {})
    weights = {frozenset(edge): weight for edge, weight in seen.items()}
    assert weights[frozenset((wire, on_track))] == 10
    assert weights[frozenset((wire, off_track))] == 10 * OFF_TRACK_VIA_COST
