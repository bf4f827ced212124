import klayout.db as db

from . import template as t
from .access import clear_landings, clear_of_mcons
from .gds import conductors, labels, net_metal, region

LI5_END = t.LICON_LI1_END
LI_SPACE = t.KIT['li.3']
LI_WIDTH = t.KIT['li.1']
POLY_SPACE = t.KIT['poly.2']
POLY_DIFF_SPACE = t.KIT['poly.4']
MET1_SPACE = t.KIT['m1.2']


class FinishError(Exception):
    pass


def box_region(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


def li5_extension(licon, li1):
    # li1 must pass a licon by LI5_END on both sides of one axis; each axis is tried
    # with only the ends that li1 does not already cover
    b = licon.bbox()
    own = li1.interacting(db.Region(b))
    others = li1 - own
    axes = [
        [db.Box(b.left, b.top, b.right, b.top + LI5_END), db.Box(b.left, b.bottom - LI5_END, b.right, b.bottom)],
        [db.Box(b.right, b.bottom, b.right + LI5_END, b.top), db.Box(b.left - LI5_END, b.bottom, b.left, b.top)],
    ]
    options = []
    for ends in axes:
        needed = db.Region()
        for end in ends:
            if not (db.Region(end) - own).is_empty():
                needed += db.Region(end)
        if needed.is_empty():
            return db.Region()
        options.append(needed)
    options.sort(key=lambda r: r.area())
    for needed in options:
        if (others & needed).is_empty() and others.separation_check(needed, LI_SPACE).is_empty():
            return needed
    raise FinishError(f'no clean li.5 extension for the licon at {b.center()}')


def close_notches(region, space, keep_out):
    # fill the narrow notches inside each polygon that lclayout's own notch filling
    # leaves, but nothing that would come within the spacing of another shape
    merged = region.merged()
    filled = db.Region()
    for polygon in merged.each():
        own = db.Region(polygon)
        # close at twice the scale, since sides grown by half the spacing would touch
        # and merge across a notch of exactly the spacing
        double = own.transformed(db.ICplxTrans(2))
        closed = double.sized(space - 1).sized(1 - space).transformed(db.ICplxTrans(0.5))
        extra = closed - own
        if extra.is_empty():
            continue
        blocked = (merged - own).sized(space) + keep_out
        filled += extra - blocked
    return (merged + filled).merged()


def to_edges(box, width):
    # a cover nearer a side edge than npc.2 runs to the edge, where it meets the kit's own bands
    left = 0 if box.left < t.NPC_SPACE else box.left
    right = width if width - box.right < t.NPC_SPACE else box.right
    return db.Box(left, box.bottom, right, box.top)


def npc_cover(poly_licon, diff_licon, width):
    # npc over each poly licon; two covers closer than npc.2 become their bounding box,
    # which must keep licon.4 to every licon on diffusion
    covers = [to_edges(p.bbox().enlarged(t.NPC_ENCLOSURE, t.NPC_ENCLOSURE), width) for p in poly_licon.merged().each()]
    merged = True
    while merged:
        merged = False
        for i in range(len(covers)):
            for j in range(i + 1, len(covers)):
                a, b = covers[i], covers[j]
                gap = db.Region(a).separation_check(db.Region(b), t.NPC_SPACE)
                if gap.is_empty() and not a.overlaps(b) and not a.touches(b):
                    continue
                hull = a + b
                if not db.Region(hull).separation_check(diff_licon, t.LICON_NPC_SPACE).is_empty() \
                        or not (db.Region(hull) & diff_licon).is_empty():
                    raise FinishError(f'npc over the poly licons near {hull.center()} would come within licon.4 of a diffusion contact')
                covers[i] = hull
                del covers[j]
                merged = True
                break
            if merged:
                break
    region = db.Region()
    for box in covers:
        region.insert(box)
    return region.merged()


def add_rails(li1, met1, mcon, width, height):
    # li1 and met1 rails on both row edges, with an mcon on every track that the cell's own mcons leave free
    li1 = li1 + box_region(0, -t.LI1_RAIL_HALF, width, t.LI1_RAIL_HALF)
    li1 += box_region(0, height - t.LI1_RAIL_HALF, width, height + t.LI1_RAIL_HALF)
    met1 = met1 + box_region(0, -t.MET1_RAIL_HALF, width, t.MET1_RAIL_HALF)
    met1 += box_region(0, height - t.MET1_RAIL_HALF, width, height + t.MET1_RAIL_HALF)
    mcon = mcon.dup()
    half = t.MCON // 2
    for y in (0, height):
        row = mcon.interacting(box_region(0, y - half, width, y + half))
        for x in range(t.TRACK_X0, width, t.SITE_WIDTH):
            via = box_region(x - half, y - half, x + half, y + half)
            if (row & via).is_empty() and row.separation_check(via, t.MCON_SPACE).is_empty():
                mcon += via
    return li1, met1, mcon


def row_bands(width):
    return {
        'nwell': box_region(-t.NWELL_OVERHANG, t.NWELL[0], width + t.NWELL_OVERHANG, t.NWELL[1]),
        'nsdm': box_region(0, t.NSDM[0], width, t.NSDM[1]),
        'psdm': box_region(0, t.PSDM[0], width, t.PSDM[1]),
        'hvtp': box_region(0, t.HVTP[0], width, t.HVTP[1]),
    }


def track_squares(width):
    half = t.MCON // 2
    for x in range(t.TRACK_X0, width, t.SITE_WIDTH):
        for j in range(1, 7):
            y = t.TRACK_Y0 + t.TRACK_PITCH_Y * j
            yield x, y, db.Box(x - half, y - half, x + half, y + half)


def pin_access(net, li1, width, foreign_met1=db.Region(), mcons=db.Region()):
    # a pin sits on a li1 track point where an mcon keeps ct.2 from the cell's mcons and its
    # met1 landing clears other nets' met1; where the net's li1 covers no such point, the
    # shortest straight li1 stub that keeps li.3 to every other net joins one to it
    others = li1 - li1.interacting(net)
    reachable = [(x, y, square) for x, y, square in track_squares(width)
                 if clear_of_mcons(x, y, mcons) and clear_landings(x, y, foreign_met1)]
    covered = [(x, y) for x, y, square in reachable if (db.Region(square) - net).is_empty()]
    if covered:
        return covered, db.Region()

    best = None
    pieces = [polygon.bbox() for polygon in net.decompose_trapezoids_to_region().each()]
    for x, y, square in reachable:
        for piece in pieces:
            horizontal = db.Region(db.Box(min(square.left, piece.left), square.bottom,
                                          max(square.right, piece.right), square.top))
            horizontal += db.Region(db.Box(piece.left, min(piece.bottom, square.bottom),
                                           piece.right, max(piece.top, square.top)))
            vertical = db.Region(db.Box(square.left, min(square.bottom, piece.bottom),
                                        square.right, max(square.top, piece.top)))
            vertical += db.Region(db.Box(min(piece.left, square.left), piece.bottom,
                                         max(piece.right, square.right), piece.top))
            for stub in (horizontal, vertical):
                stub = stub.merged() - net
                grown = (stub + net).merged()
                if not (others & stub).is_empty():
                    continue
                if not others.separation_check(stub, LI_SPACE).is_empty():
                    continue
                if not grown.width_check(LI_WIDTH).is_empty():
                    continue
                if best is None or stub.area() < best[0]:
                    best = (stub.area(), (x, y), stub)
    if best is None:
        return [], db.Region()
    return [best[1]], best[2]


def finish(source_gds, cell_name, signal_ports, out_gds, placed=False, carried=()):
    source = db.Layout()
    source.read(str(source_gds))
    cell = source.cell(cell_name)
    if cell is None:
        raise FinishError(f'{source_gds} has no cell {cell_name}')

    boundary = region(cell, source, 'pr_boundary')
    if boundary.is_empty():
        raise FinishError(f'{source_gds} has no abutment box')
    abutment = boundary.bbox()
    generated_width = abutment.width()
    if abutment.left or abutment.bottom or generated_width % t.SITE_WIDTH or abutment.height() != t.ROW_HEIGHT:
        raise FinishError(f'{source_gds}: abutment box {abutment} is off the site grid')

    # a generated cell sits whole, half a site in from each side edge, which puts its
    # gate columns on the li1 tracks and keeps diffusion 0.315 um from the edges; a
    # drawn cell comes already placed in its box
    if placed:
        shift = db.Trans()
        width = generated_width
    else:
        shift = db.Trans(t.SITE_WIDTH // 2, 0)
        width = generated_width + t.SITE_WIDTH
    height = t.ROW_HEIGHT

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    index = {name: layout.layer(*spec) for name, spec in t.LAYERS.items()}

    def take(name):
        return region(cell, source, name).transformed(shift).merged()

    diff = take('diff')
    poly = take('poly')
    licon = take('licon1')
    li1 = take('li1')
    mcon = take('mcon')
    met1 = take('met1')
    nwell = take('nwell')

    # rails
    li1, met1, mcon = add_rails(li1, met1, mcon, width, height)
    half = t.MCON // 2

    # li.5 ends
    li1.merge()
    for polygon in licon.each():
        extension = li5_extension(db.Region(polygon), li1)
        if not extension.is_empty():
            li1 += extension
            li1.merge()

    # wells and implants
    bands = row_bands(width)
    nwell += bands['nwell']
    nsdm, psdm, hvtp = bands['nsdm'], bands['psdm'], bands['hvtp']

    npc = npc_cover(licon - licon.interacting(diff), licon.interacting(diff), width)

    # notches
    poly = close_notches(poly, POLY_SPACE, diff.sized(POLY_DIFF_SPACE))
    li1 = close_notches(li1, LI_SPACE, db.Region())
    met1 = close_notches(met1, MET1_SPACE, db.Region())

    outline = box_region(0, 0, width, height)
    for name, shapes in [('diff', diff), ('poly', poly), ('licon1', licon), ('li1', li1),
                         ('mcon', mcon), ('met1', met1), ('nwell', nwell.merged()),
                         ('nsdm', nsdm), ('psdm', psdm), ('hvtp', hvtp), ('npc', npc),
                         ('areaid_sc', outline), ('pr_boundary', outline)]:
        top.shapes(index[name]).insert(shapes.merged())

    # signal pins on the li1 tracks
    li1.merge()
    placed = {}
    kept = []
    for text, x, y in labels(cell, source, 'li1_label'):
        if (text not in signal_ports and text not in carried) or text in placed:
            continue
        point = shift * db.Point(x, y)
        seed = box_region(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        if li1.interacting(seed).is_empty():
            raise FinishError(f'label {text} is on no li1')

        # a carried label names an internal net for the stitcher, and stays where it is without a pin
        if text in carried:
            kept.append((text, point.x, point.y))
            continue
        points, stub = [], db.Region()
        layers = conductors(li1, mcon, met1, licon, poly, diff)
        shapes = net_metal(seed, layers)
        foreign_met1 = layers['met1'] - shapes['met1']
        for piece in shapes['li1'].each():
            points, stub = pin_access(db.Region(piece), li1, width, foreign_met1, layers['mcon'])
            if points:
                break
        if not points:
            raise FinishError(f'pin {text} reaches no li1 track point')
        if not stub.is_empty():
            li1 += stub
            li1.merge()
        placed[text] = points
    missing = [p for p in signal_ports if p not in placed]
    if missing:
        raise FinishError(f'no label from lclayout for {", ".join(missing)}')

    top.shapes(index['li1']).clear()
    top.shapes(index['li1']).insert(li1)
    for text, points in placed.items():
        for x, y in points:
            top.shapes(index['li1_pin']).insert(db.Box(x - half, y - half, x + half, y + half))
        x, y = points[0]
        top.shapes(index['li1_label']).insert(db.Text(text, x, y))
    for text, x, y in kept:
        top.shapes(index['li1_label']).insert(db.Text(text, x, y))

    # supply pins and well labels
    for text, y in (('VGND', 0), ('VPWR', height)):
        rail = db.Box(0, y - t.MET1_RAIL_HALF, width, y + t.MET1_RAIL_HALF)
        top.shapes(index['met1_pin']).insert(rail)
        top.shapes(index['met1_label']).insert(db.Text(text, width // 2, y))
    top.shapes(index['nwell_pin']).insert(db.Box(t.TRACK_X0 - half, height - half, t.TRACK_X0 + half, height + half))
    top.shapes(index['nwell_label']).insert(db.Text('VPB', t.TRACK_X0, height))
    top.shapes(index['pwell_pin']).insert(db.Box(t.TRACK_X0 - half, -half, t.TRACK_X0 + half, half))
    top.shapes(index['pwell_label']).insert(db.Text('VNB', t.TRACK_X0, 0))

    layout.write(str(out_gds))
    return {'width': width, 'height': height, 'pins': placed}
