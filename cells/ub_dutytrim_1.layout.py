import sys

import gdstk

from ubslack import template as t

CELL = 'ub_dutytrim_1'
NM = 1e-3

LICON = t.KIT['licon.1']
HALF = LICON // 2
GATE_LENGTH = 150
END_CAP = t.KIT['poly.8']
LICON_GATE = t.KIT['licon.11']
DIFF_ENCLOSURE = t.KIT['licon.5c']
POLY_SIDE = t.KIT['licon.8']
POLY_END = t.KIT['licon.8a']
LI_END = t.LICON_LI1_END
MCON_MET1_END = t.KIT['m1.5']

SITES = 7
WIDTH = SITES * t.SITE_WIDTH
NDIFF = (235, 655)
PDIFF = (1510, 2460)
DIFF_LEFT = 135

# contact rows
NCONTACT = 360
PCONTACT = 2215
NMCON = 410
PMCON = 2140

# li1 levels in the channel, by the bottom of each wire
LOW_LEVEL = 1105
HIGH_LEVEL = 1445
FEEDBACK_LEVEL = 1795

# gate columns, left to right: the output inverter, then the mirror majority with CK on
# the two middle columns and CKD on the columns either side of them
PITCH = GATE_LENGTH + 2 * LICON_GATE + LICON
NODE_OFFSET = GATE_LENGTH // 2 + LICON_GATE + HALF
FIRST_NODE = DIFF_LEFT + DIFF_ENCLOSURE + HALF

# the inverter's contact keeps poly.2 to the next gate, and the node between the stacked
# gates, which has no contact, is drawn wide enough for CKD's contact on the fifth column
GAPS = [PITCH + 10, PITCH, PITCH, 455, PITCH]

GATES = [FIRST_NODE + NODE_OFFSET]
for gap in GAPS:
    GATES.append(GATES[-1] + gap)
NODES = [FIRST_NODE] + [x + NODE_OFFSET for x in GATES]
NODES[4] = None
DIFF_RIGHT = NODES[6] + HALF + DIFF_ENCLOSURE

LAYERS = {name: t.LAYERS[name] for name in ('diff', 'poly', 'licon1', 'li1', 'li1_label', 'mcon', 'met1', 'pr_boundary')}


class Drawing:

    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(CELL)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=number, datatype=datatype))

    def label(self, text, x, y):
        number, datatype = LAYERS['li1_label']
        self.cell.add(gdstk.Label(text, (x * NM, y * NM), layer=number, texttype=datatype))

    def licon(self, x, y):
        self.box('licon1', x - HALF, y, x + HALF, y + LICON)

    def mcon(self, x, y):
        self.box('mcon', x - HALF, y, x + HALF, y + LICON)

    def diffusion_pad(self, x, y):
        # li1 runs li.5's end past the contact above and below
        self.licon(x, y)
        self.box('li1', x - HALF, y - LI_END, x + HALF, y + LICON + LI_END)

    def poly_pad(self, x, y, gate):
        # licon.8a's longer end runs along the column, since poly.2 to the next gate sets the pitch
        self.licon(x, y)
        low, high = sorted((x, gate))
        self.box('poly', min(x - HALF - POLY_SIDE, low - GATE_LENGTH // 2), y - POLY_END,
                 max(x + HALF + POLY_SIDE, high + GATE_LENGTH // 2), y + LICON + POLY_END)


def draw():
    drawing = Drawing()
    box = drawing.box
    n = NODES
    g = GATES

    # diffusion and gates
    box('diff', DIFF_LEFT, NDIFF[0], DIFF_RIGHT, NDIFF[1])
    box('diff', DIFF_LEFT, PDIFF[0], DIFF_RIGHT, PDIFF[1])
    for x in g:
        box('poly', x - GATE_LENGTH // 2, NDIFF[0] - END_CAP, x + GATE_LENGTH // 2, PDIFF[1] + END_CAP)

    # diffusion contacts
    for x in n:
        if x is None:
            continue
        drawing.diffusion_pad(x, NCONTACT)
        drawing.diffusion_pad(x, PCONTACT)

    # supplies
    for x in (n[1], n[3]):
        box('li1', x - HALF, 0, x + HALF, NCONTACT)
        box('li1', x - HALF, PCONTACT + LICON, x + HALF, t.ROW_HEIGHT)

    # Y joins its rows on met1, which leaves the channel beside the inverter's gate to its contact
    left = t.TRACK_X0 - HALF
    box('li1', left, NCONTACT - LI_END, n[0] + HALF, NCONTACT + LICON + LI_END)
    box('li1', left, PCONTACT - LI_END, n[0] + HALF, PCONTACT + LICON + LI_END)
    drawing.mcon(t.TRACK_X0, NMCON + 15)
    drawing.mcon(t.TRACK_X0, PMCON)
    box('met1', left - MCON_MET1_END, NMCON + 15 - 30, left + LICON + MCON_MET1_END, PMCON + LICON + 30)
    drawing.label('Y', t.TRACK_X0, NMCON + 15 + HALF)

    # majority output, from its own node up past the rows and over to the inverter
    yb_lane = n[5] + 90
    box('li1', n[5] - HALF, NCONTACT - LI_END, yb_lane + HALF, NCONTACT + LICON + LI_END)
    box('li1', n[5] - HALF, PCONTACT - LI_END, yb_lane + HALF, PCONTACT + LICON + LI_END)
    box('li1', yb_lane - HALF, NCONTACT - LI_END, yb_lane + HALF, PCONTACT + LICON + LI_END)
    inverter_contact = g[1] - HALF - POLY_SIDE - t.KIT['poly.2'] - POLY_SIDE - HALF
    drawing.poly_pad(inverter_contact, LOW_LEVEL, g[0])
    box('li1', inverter_contact - HALF, LOW_LEVEL - LI_END, inverter_contact + HALF, FEEDBACK_LEVEL + LICON)
    box('li1', inverter_contact - HALF, FEEDBACK_LEVEL, yb_lane + HALF, FEEDBACK_LEVEL + LICON)

    # shared node of the parallel pair, joined on met1 across the rows
    for contact, y in ((NMCON, NMCON), (PMCON, PMCON)):
        drawing.mcon(n[2], contact)
        drawing.mcon(n[6], contact)
        box('met1', n[2] - HALF - MCON_MET1_END, y - 30, n[6] + HALF + MCON_MET1_END, y + LICON + 30)

    # CKD on the second and fifth columns, joined on the high level
    lower = NDIFF[1] + t.KIT['licon.14']
    drawing.poly_pad(g[1], lower, g[1])
    box('li1', g[1] - HALF - LI_END, lower, g[1] + HALF + LI_END, lower + LICON)
    box('li1', g[1] - HALF, lower, g[1] + HALF, HIGH_LEVEL + LICON)
    fifth = yb_lane - 2 * HALF - t.KIT['li.3']
    drawing.poly_pad(fifth, LOW_LEVEL, g[4])
    box('li1', fifth - HALF, LOW_LEVEL - LI_END, fifth + HALF, HIGH_LEVEL + LICON)
    box('li1', g[1] - HALF, HIGH_LEVEL, fifth + HALF, HIGH_LEVEL + LICON)
    drawing.label('CKD', 1150, HIGH_LEVEL + HALF)

    # CK on the two middle columns, bridged in poly across the supply node between them
    middle = 1610
    drawing.poly_pad(middle, LOW_LEVEL, g[3])
    box('poly', g[2] - GATE_LENGTH // 2, LOW_LEVEL - POLY_END, g[3] + GATE_LENGTH // 2, LOW_LEVEL + LICON + POLY_END)
    box('li1', middle - HALF - LI_END, LOW_LEVEL, middle + HALF + LI_END, LOW_LEVEL + LICON)
    drawing.label('CK', middle, LOW_LEVEL + HALF)

    # LOW on the last column, its contact out beyond the majority output
    last = yb_lane + 2 * HALF + t.KIT['li.3']
    drawing.poly_pad(last, LOW_LEVEL, g[5])
    box('li1', last - HALF, LOW_LEVEL - LI_END, last + HALF, LOW_LEVEL + LICON + LI_END)
    box('li1', last - HALF, LOW_LEVEL, 3075, LOW_LEVEL + LICON)
    drawing.label('LOW', 2990, LOW_LEVEL + HALF)

    box('pr_boundary', 0, 0, WIDTH, t.ROW_HEIGHT)
    return drawing


def main():
    drawing = draw()
    drawing.library.write_gds(sys.argv[1])


if __name__ == '__main__':
    main()
