import klayout.db as db
import pytest

from test_finish import boxes, read, same, write_generated
from ubslack.finish import FinishError, POLY_SPACE, close_notches, finish
from ubslack.gds import net_metal


# notch closing

def u_shape(notch, depth=400, turn=db.Trans.R0):
    # two arms 300 nm wide on a base, the notch between them open at the top
    arm = 300
    shape = boxes((0, 0, 2 * arm + notch, 300), (0, 300, arm, 300 + depth),
                  (arm + notch, 300, 2 * arm + notch, 300 + depth))
    return shape.transformed(db.Trans(turn))


TURNS = [db.Trans.R0, db.Trans.R90]


@pytest.mark.parametrize('turn', TURNS)
@pytest.mark.parametrize('notch', [100, POLY_SPACE - 5, POLY_SPACE - 1])
def test_narrow_notch_is_filled(notch, turn):
    shape = u_shape(notch, turn=turn)
    closed = close_notches(shape, POLY_SPACE, db.Region())
    assert same(closed, db.Region(shape.bbox()))


@pytest.mark.parametrize('turn', TURNS)
@pytest.mark.parametrize('notch', [POLY_SPACE, POLY_SPACE + 5])
def test_notch_at_spacing_stays_open(notch, turn):
    shape = u_shape(notch, turn=turn)
    assert same(close_notches(shape, POLY_SPACE, db.Region()), shape)


@pytest.mark.parametrize('gap, top', [(POLY_SPACE - 5, 695), (POLY_SPACE, 700)])
def test_fill_keeps_spacing_to_another_polygon(gap, top):
    shape = u_shape(100)
    other = boxes((0, 700 + gap, 700, 900 + gap))
    closed = close_notches(shape + other, POLY_SPACE, db.Region())
    fill = closed - shape - other
    assert same(fill, boxes((300, 300, 400, top)))
    assert fill.separation_check(other, POLY_SPACE).is_empty()


def test_notch_within_spacing_of_another_polygon_stays_open():
    shape = u_shape(100, depth=150)
    other = boxes((0, 500, 700, 700))
    assert same(close_notches(shape + other, POLY_SPACE, db.Region()), shape + other)


@pytest.mark.parametrize('keep_out, fill', [
    (boxes((0, 550, 700, 900)), boxes((300, 300, 400, 550))),
    (boxes((0, 700, 700, 900)), boxes((300, 300, 400, 700))),
    (boxes((350, 0, 700, 900)), boxes((300, 300, 350, 700))),
    (boxes((0, 250, 700, 900)), db.Region()),
])
def test_fill_stays_out_of_the_keep_out(keep_out, fill):
    shape = u_shape(100)
    closed = close_notches(shape, POLY_SPACE, keep_out)
    assert same(closed - shape, fill)
    assert ((closed - shape) & keep_out).is_empty()


def test_gate_notch_is_filled_only_clear_of_the_diffusion(tmp_path):
    # two gates 100 nm apart joined above the diffusion; only the parts of the notch
    # poly.4 clear of the diffusion are filled, above it and between the gate ends
    gates = [(1060, 220, 1210, 1050), (1310, 220, 1460, 1050), (1060, 900, 1460, 1050)]
    source = write_generated(tmp_path / 'generated.gds', width=1380, diff=(250, 350, 1600, 670),
                             extra=[('poly', box) for box in gates])
    finish(source, 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds')
    shapes, _ = read(tmp_path / 'tiny_cell.gds')
    drawn, _ = read(source)
    added = shapes('poly') - drawn('poly').transformed(db.Trans(230, 0))
    assert same(added, boxes((1440, 745, 1540, 900), (1440, 220, 1540, 275)))
    assert (added & shapes('diff').sized(75)).is_empty()


# nets joined through met1 and poly

LI1 = {
    'a': (0, 0, 170, 600),
    'b': (1000, 0, 1170, 600),
    'c': (2000, 0, 2170, 600),
    'e': (3000, 0, 3170, 600),
    # another net beside c at li.3, with its own met1 and poly near the bridges
    'n': (2340, 0, 2510, 600),
}
MET1_BRIDGES = {
    'ab': [(-30, 370, 1200, 600)],
    'ce': [(1970, 370, 2200, 1000), (1970, 800, 3200, 1000), (2970, 370, 3200, 1000)],
}
POLY_BRIDGES = {
    'bc': [(920, -80, 2250, 250)],
}
MCON = {name: (x0, 400, x1, 570) for name, (x0, _, x1, _) in LI1.items()}
POLY_LICON = {name: (x0, 0, x1, 170) for name, (x0, _, x1, _) in LI1.items()}
NEIGHBOUR_MET1 = (2340, 370, 2540, 660)
NEIGHBOUR_POLY = (2460, -80, 2610, 250)


def connected(seed, met1_bridges, poly_bridges, neighbour=True):
    pieces = [p for p in LI1 if neighbour or p != 'n']
    li1 = boxes(*(LI1[p] for p in pieces))
    mcon = boxes(*(MCON[p] for p in pieces))
    poly_licon = boxes(*(POLY_LICON[p] for p in pieces))
    met1 = boxes(*(box for bridge in met1_bridges for box in MET1_BRIDGES[bridge]))
    poly = boxes(*(box for bridge in poly_bridges for box in POLY_BRIDGES[bridge]))
    if neighbour:
        met1 += boxes(NEIGHBOUR_MET1)
        poly += boxes(NEIGHBOUR_POLY)
    x0, y0, _, _ = LI1[seed]
    layers = {'li1': li1, 'mcon': mcon, 'met1': met1, 'poly_licon': poly_licon, 'poly': poly,
              'diff_licon': db.Region(), 'terminals': db.Region()}
    found = net_metal(boxes((x0 + 50, y0 + 50, x0 + 60, y0 + 60)), layers)['li1']
    names = {p for p in pieces if (boxes(LI1[p]) - found).is_empty()}
    assert same(found, boxes(*(LI1[p] for p in names)))
    return names


def test_neighbours_keep_their_spacing():
    li1 = boxes(*LI1.values())
    assert li1.space_check(170).is_empty()
    met1 = boxes(*MET1_BRIDGES['ab'], *MET1_BRIDGES['ce'])
    assert boxes(NEIGHBOUR_MET1).separation_check(met1, 140).is_empty()
    assert boxes(NEIGHBOUR_POLY).separation_check(boxes(*POLY_BRIDGES['bc']), POLY_SPACE).is_empty()


@pytest.mark.parametrize('seed', ['a', 'b'])
def test_met1_bridge(seed):
    assert connected(seed, ['ab'], []) == {'a', 'b'}


@pytest.mark.parametrize('seed', ['b', 'c'])
def test_poly_bridge(seed):
    assert connected(seed, [], ['bc']) == {'b', 'c'}


@pytest.mark.parametrize('seed', ['a', 'b', 'c', 'e'])
def test_chain_of_met1_and_poly(seed):
    assert connected(seed, ['ab', 'ce'], ['bc']) == {'a', 'b', 'c', 'e'}


@pytest.mark.parametrize('seed', ['a', 'c'])
def test_bridges_of_other_pieces_are_not_taken(seed):
    expected = {'a': {'a', 'b'}, 'c': {'c', 'e'}}[seed]
    assert connected(seed, ['ab', 'ce'], []) == expected


def test_no_jump_to_a_near_net():
    assert connected('n', ['ab', 'ce'], ['bc']) == {'n'}


def test_lone_piece():
    assert connected('a', [], [], neighbour=False) == {'a'}


# pins on a joined piece

def boxed_in_pad(tmp_path, bridge):
    # A's label sits on a pad inside a ring of another net, where no pin or stub fits;
    # an mcon joins the pad to met1, and another joins A's strip to it
    ring = [(-150, 1615, 700, 1785), (-150, 2295, 700, 2465), (-150, 1785, 20, 2295), (530, 1785, 700, 2295)]
    pad = (190, 1955, 360, 2125)
    extra = [('li1', box) for box in ring + [pad]]
    extra += [('mcon', pad), ('mcon', (375, 1105, 545, 1275))]
    if bridge:
        extra.append(('met1', (160, 1075, 575, 2155)))
    source = write_generated(tmp_path / 'generated.gds', labels=[('A', 275, 2040), ('Y', 850, 800)],
                             poly_licons=(), extra=extra)
    return finish(source, 'tiny_cell', ['A', 'Y'], tmp_path / 'tiny_cell.gds')


def test_pin_on_the_met1_joined_piece(tmp_path):
    result = boxed_in_pad(tmp_path, bridge=True)
    # the point at 0.85 um lies within ct.2 of the mcon that joins A's strip to the strap
    assert result['pins']['A'] == [(690, 510), (690, 1190)]
    shapes, texts = read(tmp_path / 'tiny_cell.gds')
    assert texts('li1_label')['A'] == (690, 510)
    assert (boxes((605, 425, 775, 595)) - shapes('li1_pin')).is_empty()


def test_boxed_in_pad_alone_has_no_pin(tmp_path):
    with pytest.raises(FinishError, match='pin A reaches no li1 track point'):
        boxed_in_pad(tmp_path, bridge=False)
