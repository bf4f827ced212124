import sys

import lclayout.graphrouter.pathfinder as pathfinder
import lclayout.standalone as standalone
from lclayout import tech_util
from lclayout.layout.layers import l_poly, l_poly_contact, l_via1


def cover_conflicts(graph, tech):
    # lclayout spaces a via only from the wires of other nets, never from another via's
    # cover; two poly licon covers closer than poly.2 are therefore made to conflict here
    cover = tech.via_size[l_poly_contact] + 2 * tech.minimum_enclosure[(l_poly, l_poly_contact)]
    reach = cover + tech.min_spacing[(l_poly, l_poly)]
    nodes = [n for n in graph.nodes
             if isinstance(n, tuple) and len(n) == 2 and isinstance(n[1], tuple)
             and len(n[1]) == 2 and n[1][0] == l_poly_contact]
    conflicts = {}
    for a in nodes:
        xa, ya = a[1][1]
        for b in nodes:
            xb, yb = b[1][1]
            if a != b and abs(xa - xb) < reach and abs(ya - yb) < reach:
                conflicts.setdefault(a, set()).add(b)
    return conflicts


# an mcon off the li1 tracks lies within ct.2 of the track points beside it, where a block's
# router lands its own mcons on a pin, so such mcons cost this many times more
OFF_TRACK_VIA_COST = 4


def off_track_vias(graph, tech):
    pitch_x = 2 * tech.routing_grid_pitch_x
    tracks = set(tech.tracks) | {0, tech.unit_cell_height}
    return [n for n in graph.nodes
            if isinstance(n, tuple) and len(n) == 2 and isinstance(n[1], tuple)
            and len(n[1]) == 2 and n[1][0] == l_via1
            and (n[1][1][0] % pitch_x or n[1][1][1] not in tracks)]


def install(tech):
    route = pathfinder.PathFinderGraphRouter.route

    def route_with_covers(self, graph, signals, reserved_nodes=None, node_conflict=None, **options):
        for node in off_track_vias(graph, tech):
            for _, _, data in graph.edges(node, data=True):
                data['weight'] *= OFF_TRACK_VIA_COST
        merged = {node: set(others) for node, others in (node_conflict or {}).items()}
        for node, others in cover_conflicts(graph, tech).items():
            merged.setdefault(node, set()).update(others)
        return route(self, graph, signals, reserved_nodes=reserved_nodes, node_conflict=merged, **options)

    pathfinder.PathFinderGraphRouter.route = route_with_covers


def main():
    tech_path = sys.argv[sys.argv.index('--tech') + 1]
    install(tech_util.load_tech_file(tech_path))
    return standalone.main()


if __name__ == '__main__':
    sys.exit(main())
