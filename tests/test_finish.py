import klayout.db as db
import pytest

from ubslack import template as t
from ubslack.finish import FinishError, LI_SPACE, LI_WIDTH, finish, li5_extension, pin_access

LICON = db.Box(0, 0, 170, 170)

# licon.4, diff licon to npc
DIFF_LICON_TO_NPC = 90


def boxes(*coordinates):
    region = db.Region()
    for box in coordinates:
        region.insert(db.Box(*box))
    return region.merged()


def same(first, second):
    return (first ^ second).is_empty()


# li.5 extension

@pytest.mark.parametrize('own', [(0, -80, 170, 250), (-80, 0, 250, 170), (-200, -200, 370, 370)])
def test_covered_licon_needs_no_extension(own):
    assert li5_extension(db.Region(LICON), boxes(own)).is_empty()


def test_flush_licon_gets_both_ends_of_one_axis():
    extension = li5_extension(db.Region(LICON), boxes((0, 0, 170, 170)))
    vertical = boxes((0, 170, 170, 250), (0, -80, 170, 0))
    horizontal = boxes((170, 0, 250, 170), (-80, 0, 0, 170))
    assert same(extension, vertical) or same(extension, horizontal)


def above(gap):
    return (-400, 250 + gap, 570, 420 + gap)


def below(gap):
    return (-400, -250 - gap, 570, -80 - gap)


def right(gap):
    return (250 + gap, -400, 420 + gap, 570)


def left(gap):
    return (-250 - gap, -400, -80 - gap, 570)


HORIZONTAL_ENDS = [(170, 0, 250, 170), (-80, 0, 0, 170)]
VERTICAL_ENDS = [(0, 170, 170, 250), (0, -80, 170, 0)]


@pytest.mark.parametrize('own, neighbours', [
    ((0, 0, 170, 170), [above(169), below(169)]),
    ((0, 0, 170, 170), [above(169), below(400)]),
    ((0, 0, 170, 170), [above(400), below(169)]),
    ((0, 0, 170, 170), [above(400), below(90)]),
    # the vertical option is the smaller here and is tried first
    ((0, 0, 170, 250), [below(169)]),
    ((0, -80, 170, 170), [above(169)]),
])
def test_neighbour_above_or_below_forces_horizontal(own, neighbours):
    li1 = boxes(own, *neighbours)
    expected = boxes(*HORIZONTAL_ENDS) - boxes(own)
    assert same(li5_extension(db.Region(LICON), li1), expected)


@pytest.mark.parametrize('own, neighbours', [
    ((0, 0, 170, 170), [left(169), right(169)]),
    ((0, 0, 170, 170), [left(169), right(400)]),
    ((0, 0, 170, 170), [left(400), right(169)]),
    # the horizontal option is the smaller here and is tried first
    ((0, 0, 250, 170), [left(169)]),
    ((-80, 0, 170, 170), [right(169)]),
    ((0, 0, 250, 170), [left(90)]),
    ((-80, 0, 170, 170), [right(90)]),
])
def test_neighbour_left_or_right_forces_vertical(own, neighbours):
    li1 = boxes(own, *neighbours)
    assert same(li5_extension(db.Region(LICON), li1), boxes(*VERTICAL_ENDS))


def test_neighbour_at_li3_leaves_the_smaller_option():
    li1 = boxes((0, 0, 170, 250), below(170))
    assert same(li5_extension(db.Region(LICON), li1), boxes((0, -80, 170, 0)))
    li1 = boxes((0, 0, 250, 170), left(170))
    assert same(li5_extension(db.Region(LICON), li1), boxes((-80, 0, 0, 170)))


@pytest.mark.parametrize('neighbours', [
    [above(169), below(300), left(300), right(169)],
    [above(400), below(89)],
    [left(89), right(400)],
])
def test_boxed_in_licon(neighbours):
    li1 = boxes((0, 0, 170, 170), *neighbours)
    with pytest.raises(FinishError, match='no clean li.5 extension'):
        li5_extension(db.Region(LICON), li1)


# pin access

WIDTH = 1380


def assert_clean(net, stub, others, point):
    x, y = point
    half = t.MCON // 2
    grown = (net + stub).merged()
    assert (x - t.TRACK_X0) % t.SITE_WIDTH == 0 and (y - t.TRACK_Y0) % t.TRACK_PITCH_Y == 0
    assert (db.Region(db.Box(x - half, y - half, x + half, y + half)) - grown).is_empty()
    assert grown.count() == 1
    assert (others & grown).is_empty()
    assert others.separation_check(grown, LI_SPACE).is_empty()
    assert grown.width_check(LI_WIDTH).is_empty()


def test_net_on_track_needs_no_stub():
    net = boxes((605, 425, 775, 1275))
    points, stub = pin_access(net, net + boxes((1000, 425, 1170, 1275)), WIDTH)
    assert points == [(690, 510), (690, 850), (690, 1190)]
    assert stub.is_empty()


@pytest.mark.parametrize('wire, points', [
    # another net's met1 0.135 um right of the 0.23 um landing, and 0.14 um
    ((940, 0, 1100, 2720), []),
    ((945, 0, 1100, 2720), [(690, 510), (690, 850), (690, 1190)]),
])
def test_track_points_need_a_clear_met1_landing(wire, points):
    net = boxes((605, 425, 775, 1275))
    found, stub = pin_access(net, net.dup(), WIDTH, boxes(wire))
    if points:
        assert found == points and stub.is_empty()
    else:
        assert found == [(230, 510)]
        assert same(stub, boxes((145, 425, 605, 595)))


def test_net_partly_on_track_needs_a_stub():
    net = boxes((600, 425, 770, 1275))
    # klayout finds no interaction between a region and itself, so li1 is a copy
    points, stub = pin_access(net, net.dup(), WIDTH)
    assert points == [(690, 510)]
    assert same(stub, boxes((770, 425, 775, 595)))


@pytest.mark.parametrize('other_left, point, stub', [
    (945, (690, 510), (590, 425, 775, 595)),
    (944, (230, 510), (145, 425, 420, 595)),
])
def test_stub_keeps_li3_to_other_nets(other_left, point, stub):
    net = boxes((420, 400, 590, 1000))
    others = boxes((other_left, 300, other_left + 170, 1200))
    points, found = pin_access(net, net + others, WIDTH)
    assert points == [point]
    assert same(found, boxes(stub))
    assert_clean(net, found, others, point)


def test_stub_to_a_net_between_tracks():
    net = boxes((330, 595, 500, 765))
    others = boxes((945, 300, 1115, 2400))
    points, stub = pin_access(net, net + others, WIDTH)
    assert points == [(230, 510)]
    assert same(stub, boxes((145, 425, 500, 595)))
    assert_clean(net, stub, others, points[0])


def test_net_with_no_clean_way_gets_no_point():
    net = boxes((330, 400, 500, 1000))
    others = boxes((0, 0, WIDTH, 2720)) - boxes((160, 230, 670, 1170))
    assert others.separation_check(net, LI_SPACE).is_empty()
    points, stub = pin_access(net, net + others, WIDTH)
    assert points == []
    assert stub.is_empty()


# whole cell

def layer(layout, name):
    return layout.layer(*t.LAYERS[name])


def write_generated(path, name='tiny_cell', origin=(0, 0), width=920, height=2720, abutment=True,
                    labels=(('A', 460, 800), ('Y', 850, 800)), diff=(250, 350, 1010, 670),
                    poly_licons=((-85, 1500),), extra=(), shift=0):
    # coordinates are lclayout's, half a site left of the finished cell's, unless shifted
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    on_poly = [(x, y, x + 170, y + 170) for x, y in poly_licons]
    shapes = {
        'diff': [diff],
        # a gate between the two contacts keeps A and Y on separate nodes of the diffusion
        'poly': [(x - 80, y - 80, x + 250, y + 250) for x, y in poly_licons] + [(582, 220, 732, 800)],
        'licon1': [(375, 425, 545, 595), (770, 425, 940, 595)] + on_poly,
        'li1': [(375, 425, 545, 1275), (770, 425, 940, 1275)] + on_poly,
    }
    for name_, coordinates in shapes.items():
        for box in coordinates:
            cell.shapes(layer(layout, name_)).insert(db.Box(*box).moved(shift, 0))
    for name_, box in extra:
        cell.shapes(layer(layout, name_)).insert(db.Box(*box).moved(shift, 0))
    if abutment:
        x, y = origin
        cell.shapes(layer(layout, 'pr_boundary')).insert(db.Box(x, y, x + width, y + height))
    for text, x, y in labels:
        cell.shapes(layer(layout, 'li1_label')).insert(db.Text(text, x + shift, y))
    layout.write(str(path))
    return path


def read(path, cell_name='tiny_cell'):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)

    def shapes(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()

    def texts(name):
        found = {}
        for shape in cell.shapes(layer(layout, name)).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y)
        return found

    return shapes, texts


@pytest.fixture(scope='module')
def finished(tmp_path_factory):
    folder = tmp_path_factory.mktemp('finish')
    source = write_generated(folder / 'generated.gds')
    result = finish(source, 'tiny_cell', ['A', 'Y'], folder / 'tiny_cell.gds')
    return result, folder / 'tiny_cell.gds'


def test_finished_outline(finished):
    result, path = finished
    shapes, _ = read(path)
    assert (result['width'], result['height']) == (1380, 2720)
    for name in ('pr_boundary', 'areaid_sc'):
        assert same(shapes(name), boxes((0, 0, 1380, 2720)))


def test_finished_rails(finished):
    _, path = finished
    shapes, texts = read(path)
    rails = boxes((0, -240, 1380, 240), (0, 2480, 1380, 2960))
    assert (rails - shapes('met1')).is_empty()
    assert same(shapes('met1_pin'), rails)
    assert ((boxes((0, -85, 1380, 85), (0, 2635, 1380, 2805))) - shapes('li1')).is_empty()
    assert texts('met1_label') == {'VGND': (690, 0), 'VPWR': (690, 2720)}
    assert shapes('mcon').count() == 6


def test_finished_pins_on_tracks(finished):
    result, path = finished
    shapes, texts = read(path)
    assert result['pins'] == {'A': [(690, 510), (690, 850), (690, 1190)], 'Y': [(1150, 510)]}
    labels = texts('li1_label')
    assert labels == {'A': (690, 510), 'Y': (1150, 510)}
    pins = shapes('li1_pin')
    for x, y in labels.values():
        assert (x - 230) % 460 == 0 and (y - 170) % 340 == 0
        square = boxes((x - 85, y - 85, x + 85, y + 85))
        assert (square - pins).is_empty()
        assert (square - shapes('li1')).is_empty()


def assert_npc(shapes):
    npc = shapes('npc')
    licon = shapes('licon1')
    on_diff = licon.interacting(shapes('diff'))
    on_poly = licon - on_diff
    assert not on_poly.is_empty()
    for polygon in on_poly.each():
        enclosure = polygon.bbox().enlarged(t.NPC_ENCLOSURE, t.NPC_ENCLOSURE)
        assert (db.Region(enclosure) - npc).is_empty()
    assert not on_diff.is_empty()
    assert (on_diff & npc).is_empty()
    assert on_diff.separation_check(npc, DIFF_LICON_TO_NPC).is_empty()
    return npc


def test_finished_li5_and_npc(finished):
    _, path = finished
    shapes, _ = read(path)
    li1 = shapes('li1')
    pad = li1.interacting(boxes((145, 1500, 315, 1670)))
    assert same(pad, boxes((145, 1420, 315, 1750))) or same(pad, boxes((65, 1500, 395, 1670)))
    # the cover is nearer the left edge than npc.2, so it runs to the edge
    assert same(assert_npc(shapes), boxes((0, 1400, 415, 1770)))


def finish_poly_licons(folder, **arguments):
    source = write_generated(folder / 'generated.gds', **arguments)
    finish(source, 'tiny_cell', ['A', 'Y'], folder / 'tiny_cell.gds')
    shapes, _ = read(folder / 'tiny_cell.gds')
    return shapes


def test_npc_at_closest_poly_licon_to_diff(tmp_path):
    # poly licon at licon.14 from the diffusion, whose licon is at licon.5c from its edge
    shapes = finish_poly_licons(tmp_path, diff=(315, 350, 1010, 670), poly_licons=[(-45, 425)])
    assert assert_npc(shapes).count() == 1


def pair(gap, dx, dy):
    # two poly licons whose npc boxes are gap apart along each axis where dx or dy is set
    distance = gap + 2 * t.NPC_ENCLOSURE + 170
    return [(-85, 1500), (-85 + dx * distance, 1500 + dy * distance)]


@pytest.mark.parametrize('dx, dy', [(1, 0), (0, 1)])
@pytest.mark.parametrize('gap, count', [(t.NPC_SPACE - 5, 1), (t.NPC_SPACE + 5, 2)])
def test_npc_gap_along_an_axis(tmp_path, dx, dy, gap, count):
    shapes = finish_poly_licons(tmp_path, poly_licons=pair(gap, dx, dy))
    npc = assert_npc(shapes)
    assert npc.count() == count
    assert npc.space_check(t.NPC_SPACE).is_empty()


def finished_cover(x, y, width=1380):
    # npc round a poly licon given in lclayout's coordinates, run out to a side edge nearer than npc.2
    x += t.SITE_WIDTH // 2
    box = db.Box(x, y, x + 170, y + 170).enlarged(t.NPC_ENCLOSURE, t.NPC_ENCLOSURE)
    left = 0 if box.left < t.NPC_SPACE else box.left
    right = width if width - box.right < t.NPC_SPACE else box.right
    return db.Box(left, box.bottom, right, box.top)


def test_npc_gap_across_a_corner(tmp_path):
    # corners 187 nm apart on both axes, 264 nm apart in a straight line
    licons = pair(187, 1, 1)
    shapes = finish_poly_licons(tmp_path, poly_licons=licons)
    npc = assert_npc(shapes)
    assert same(npc, db.Region(finished_cover(*licons[0]) + finished_cover(*licons[1])))


def test_npc_corner_just_past_npc2(tmp_path):
    # corners 191 nm apart on both axes, 270.1 nm apart in a straight line
    shapes = finish_poly_licons(tmp_path, poly_licons=pair(191, 1, 1))
    assert assert_npc(shapes).count() == 2


def row(first_gap, second_gap, dx, dy):
    # three poly licons in a line whose npc boxes are the given gaps apart
    x, y = (-85, 1500) if dx else (-85, 900)
    licons = [(x, y)]
    for gap in (first_gap, second_gap):
        distance = gap + 2 * t.NPC_ENCLOSURE + 170
        x, y = x + dx * distance, y + dy * distance
        licons.append((x, y))
    return licons


@pytest.mark.parametrize('dx, dy', [(1, 0), (0, 1)])
@pytest.mark.parametrize('gaps', [(t.NPC_SPACE - 5, t.NPC_SPACE + 5), (t.NPC_SPACE + 5, t.NPC_SPACE - 5)])
def test_npc_unequal_gaps(tmp_path, dx, dy, gaps):
    licons = row(*gaps, dx, dy)
    shapes = finish_poly_licons(tmp_path, width=1380, poly_licons=licons)
    npc = assert_npc(shapes)
    assert npc.count() == 2
    assert npc.space_check(t.NPC_SPACE).is_empty()
    close = licons[:2] if gaps[0] < gaps[1] else licons[1:]
    lone = licons[2] if gaps[0] < gaps[1] else licons[0]
    assert same(npc.interacting(db.Region(finished_cover(*close[0], width=1840))),
                db.Region(finished_cover(*close[0], width=1840) + finished_cover(*close[1], width=1840)))
    assert same(npc.interacting(db.Region(finished_cover(*lone, width=1840))),
                db.Region(finished_cover(*lone, width=1840)))


def beside_diff_licon(gap, reverse):
    # one poly licon left of A's diffusion licon and one on A's li1 above it, each
    # well clear of it; their bounding box passes over it gap above its top
    licons = [(-45, 595 + gap + t.NPC_ENCLOSURE), (375, 1105)]
    return licons[::-1] if reverse else licons


@pytest.mark.parametrize('reverse', [False, True])
def test_npc_box_at_licon4_from_diff_licon(tmp_path, reverse):
    licons = beside_diff_licon(DIFF_LICON_TO_NPC, reverse)
    shapes = finish_poly_licons(tmp_path, poly_licons=licons)
    npc = assert_npc(shapes)
    assert same(npc, db.Region(finished_cover(*licons[0]) + finished_cover(*licons[1])))


@pytest.mark.parametrize('reverse', [False, True])
def test_npc_box_within_licon4_of_diff_licon(tmp_path, reverse):
    licons = beside_diff_licon(DIFF_LICON_TO_NPC - 5, reverse)
    with pytest.raises(FinishError, match='within licon.4 of a diffusion contact'):
        finish_poly_licons(tmp_path, poly_licons=licons)


@pytest.mark.parametrize('x, left, right', [
    # covers 269 and 270 nm from the left edge, then from the right edge
    (139, 0, 639),
    (140, 270, 640),
    (611, 741, 1380),
    (610, 740, 1110),
])
def test_npc_near_a_side_edge(tmp_path, x, left, right):
    shapes = finish_poly_licons(tmp_path, poly_licons=[(x, 1500)], width=920)
    assert same(assert_npc(shapes), boxes((left, 1400, right, 1770)))


def test_placed_drawing_keeps_its_box(tmp_path):
    # a drawing already in its cell box is neither shifted nor widened
    source = write_generated(tmp_path / 'drawn.gds', width=1380, shift=230)
    result = finish(source, 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds', placed=True)
    shapes, texts = read(tmp_path / 'tiny_cell.gds')
    assert (result['width'], result['height']) == (1380, 2720)
    assert same(shapes('pr_boundary'), boxes((0, 0, 1380, 2720)))
    assert same(shapes('diff'), boxes((480, 350, 1240, 670)))
    assert texts('li1_label') == {'A': (690, 510), 'Y': (1150, 510)}


# generated layouts that cannot be finished

@pytest.mark.parametrize('arguments, message', [
    ({'abutment': False}, 'has no abutment box'),
    ({'width': 700}, 'off the site grid'),
    ({'width': 921}, 'off the site grid'),
    ({'height': 2721}, 'off the site grid'),
    ({'origin': (460, 0)}, 'off the site grid'),
    ({'origin': (0, -1)}, 'off the site grid'),
    ({'name': 'other_cell'}, 'has no cell tiny_cell'),
    ({'labels': [('A', 460, 800)]}, 'no label from lclayout for Y'),
    ({'labels': [('A', 460, 800), ('Y', 660, 800)]}, 'label Y is on no li1'),
])
def test_unfinishable_layout(tmp_path, arguments, message):
    source = write_generated(tmp_path / 'generated.gds', **arguments)
    with pytest.raises(FinishError, match=message):
        finish(source, 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds')


def test_absent_source(tmp_path):
    with pytest.raises(RuntimeError):
        finish(tmp_path / 'absent.gds', 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds')
