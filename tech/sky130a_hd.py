from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = 1e-9
transistor_channel_width_sizing = 1

# kit minimums in nm, from the sky130 periphery rules
kit_minimum = {
    'poly.1a': 150,
    'poly.2': 210,
    'poly.4': 75,
    'poly.8': 130,
    'difftap.1': 150,
    'difftap.3': 270,
    'difftap.8': 180,
    'licon.1': 170,
    'licon.5a': 40,
    'licon.5c': 60,
    'licon.8': 50,
    'licon.8a': 80,
    'licon.11': 55,
    'licon.14': 190,
    'li.1': 170,
    'li.3': 170,
    'li.5': 0,
    'li.6': 56100,
    'ct.1': 170,
    'ct.4': 0,
    'm1.1': 140,
    'm1.2': 140,
    'm1.5': 60,
    'm1.6': 83000,
    'ct.2': 190,
    'nwell.2a': 1270,
}

# sky130 GDS layers
diff = (65, 20)
nwell = (64, 20)
poly = (66, 20)
licon1 = (66, 44)
li1 = (67, 20)
li1_label = (67, 5)
li1_pin = (67, 16)
mcon = (67, 44)
met1 = (68, 20)
met1_label = (68, 5)
met1_pin = (68, 16)
nsdm = (93, 44)
psdm = (94, 20)
pr_boundary = (235, 4)

# lclayout's pwell and tap implants have no drawn sky130 layer
output_map = {
    l_ndiffusion: diff,
    l_pdiffusion: diff,
    l_nplus: nsdm,
    l_pplus: psdm,
    l_nwell: nwell,
    l_pwell: [],
    l_poly: poly,
    l_poly_contact: licon1,
    l_ndiff_contact: licon1,
    l_pdiff_contact: licon1,
    l_metal1: li1,
    l_metal1_label: li1_label,
    l_metal1_pin: li1_pin,
    l_via1: mcon,
    l_metal2: met1,
    l_metal2_label: met1_label,
    l_metal2_pin: met1_pin,
    l_abutment_box: pr_boundary,
}

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
]

# tap implants are not routing layers, so lclayout never draws a well tap
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

# li.5 also asks for li1 this far past a licon on one of two adjacent sides, which the
# finisher draws at both ends of one axis
licon_li1_end = 80

# each rule entry: layers, kit rule name, and a value where it is not the kit minimum
spacing_rules = [
    (l_ndiffusion, l_ndiffusion, 'difftap.3'),
    (l_pdiffusion, l_pdiffusion, 'difftap.3'),
    (l_pdiffusion, l_ndiffusion, 'difftap.3'),
    (l_ndiffusion, l_poly_contact, 'licon.14'),
    (l_poly, l_ndiffusion, 'poly.4'),
    (l_poly, l_pdiffusion, 'poly.4'),
    (l_poly, l_ndiff_contact, 'licon.11'),
    (l_poly, l_pdiff_contact, 'licon.11'),
    (l_poly, l_poly, 'poly.2'),
    (l_metal1, l_metal1, 'li.3'),
    (l_via1, l_via1, 'ct.2'),
]

# Magic holds a poly licon in the psdm band 0.235 um from p-diffusion (licon.9 with
# psdm.5a), more than licon.14
spacing_rules += [
    (l_pdiffusion, l_poly_contact, 'licon.14', 235),
]

# lclayout draws both rails at li1 width, and the finisher widens the met1 rails to
# 0.48 um; met1 keeps 100 nm more than m1.2 so that no wire comes within m1.2 of them
rail_widening = 240 - kit_minimum['li.1'] // 2
spacing_rules += [
    (l_metal2, l_metal2, 'm1.2', kit_minimum['m1.2'] + 100),
]

# lclayout checks a new mcon only against the rails it drew, so its met1 cover is kept
# m1.2 from the widened rail here
spacing_rules += [
    (l_via1, l_metal2, 'm1.2', kit_minimum['m1.2'] + kit_minimum['m1.5'] + rail_widening),
]

# licon.5c on every side also meets licon.5a, licon.8a on every side also meets licon.8
enclosure_rules = [
    (l_ndiffusion, l_ndiff_contact, 'licon.5c'),
    (l_pdiffusion, l_pdiff_contact, 'licon.5c'),
    (l_nwell, l_pdiffusion, 'difftap.8'),
    (l_poly, l_poly_contact, 'licon.8a'),
    (l_metal1, l_ndiff_contact, 'li.5'),
    (l_metal1, l_pdiff_contact, 'li.5'),
    (l_metal1, l_poly_contact, 'li.5'),
    (l_metal1, l_via1, 'ct.4'),
    (l_metal2, l_via1, 'm1.5'),
]

width_rules = [
    (l_poly, 'poly.1a'),
    (l_metal1, 'li.1'),
    (l_metal2, 'm1.1'),
]


def rule_value(rule):
    return rule[3] if len(rule) > 3 else kit_minimum[rule[2]]


min_spacing = {(a, b): rule_value(r) for r in spacing_rules for a, b in [r[:2]]}
minimum_enclosure = {(a, b): rule_value(r) for r in enclosure_rules for a, b in [r[:2]]}
minimum_width = {layer: kit_minimum[name] for layer, name in width_rules}

# entries that lclayout requires but that never reach the layout: sky130 has no
# drawn pwell, and well taps are never routed
unused = {
    'min_spacing': {(l_nwell, l_pwell): 0},
    'minimum_enclosure': {(l_nplus, l_ndiff_contact): 125, (l_pplus, l_pdiff_contact): 125},
}
min_spacing.update(unused['min_spacing'])
minimum_enclosure.update(unused['minimum_enclosure'])

pin_layer = l_metal1
power_layer = [l_metal1, l_metal2]
connectable_layers = {l_nwell}

# hd template
unit_cell_width = 460
unit_cell_height = 2720
gate_length = 150
# lclayout keeps a gate end poly.4 plus the contact's diffusion enclosure away from
# the nearest source or drain contact, which at poly.8 blocks the contact row next to
# the gate end; 25 nm more poly clears it
gate_extension = kit_minimum['poly.8'] + 25
transistor_offset_y = gate_extension + (min_spacing[(l_poly, l_poly)] + 1) // 2

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = 340
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 170

# li1 tracks and the rails, and two lines in the channel between the rows; a poly licon
# cover in one column and one in the next must lie 0.54 um apart in y, which two track
# rows 0.34 um apart cannot give
tracks = [grid_offset_y + routing_grid_pitch_y * j for j in range(8)]
grid_ys = [0] + sorted(tracks + [1020, 1700]) + [unit_cell_height]

power_rail_width = kit_minimum['li.1']

minimum_gate_width_nfet = 360
minimum_gate_width_pfet = 420
minimum_pin_width = kit_minimum['li.1']

wire_width = {
    l_poly: kit_minimum['poly.1a'],
    l_metal1: kit_minimum['li.1'],
    l_metal2: kit_minimum['m1.1'],
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: kit_minimum['licon.1'],
    l_pdiff_contact: kit_minimum['licon.1'],
    l_ndiff_contact: kit_minimum['licon.1'],
    l_via1: kit_minimum['ct.1'],
}

minimum_notch = {
    l_ndiffusion: kit_minimum['difftap.3'],
    l_pdiffusion: kit_minimum['difftap.3'],
    l_poly: kit_minimum['poly.2'],
    l_metal1: kit_minimum['li.3'],
    l_metal2: kit_minimum['m1.2'],
    l_nwell: kit_minimum['nwell.2a'],
}

min_area = {
    l_metal1: kit_minimum['li.6'],
    l_metal2: kit_minimum['m1.6'],
}

# routing costs: li1 first, then poly, and met1 only where neither can pass
orientation_change_penalty = 100
weights_horizontal = {
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 20,
}
weights_vertical = {
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 20,
}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_pplus): 1,
    (l_metal1, l_nplus): 1,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 5000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
