import importlib.util
from pathlib import Path

TECH = Path(__file__).resolve().parent.parent / 'tech' / 'sky130a_hd.py'


def load_technology(path=TECH):
    spec = importlib.util.spec_from_file_location('sky130a_hd', path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


technology = load_technology()
KIT = technology.kit_minimum
LICON_LI1_END = technology.licon_li1_end

# hd row template, in nm, as measured on the kit's hd cells
SITE_WIDTH = 460
ROW_HEIGHT = 2720
TRACK_X0 = 230
TRACK_Y0 = 170
TRACK_PITCH_Y = 340

MET1_RAIL_HALF = 240
LI1_RAIL_HALF = 85
MCON = KIT['ct.1']
MCON_SPACE = KIT['ct.2']

NWELL = (1305, 2910)
NWELL_OVERHANG = 190
NSDM = (-190, 1015)
PSDM = (1355, 2910)
HVTP = (1250, 2720)
NPC_ENCLOSURE = 100
NPC_SPACE = 270
LICON_NPC_SPACE = 90

LAYERS = {
    'nwell': (64, 20),
    'nwell_label': (64, 5),
    'nwell_pin': (64, 16),
    'pwell_label': (64, 59),
    'pwell_pin': (122, 16),
    'diff': (65, 20),
    'poly': (66, 20),
    'licon1': (66, 44),
    'li1': (67, 20),
    'li1_label': (67, 5),
    'li1_pin': (67, 16),
    'mcon': (67, 44),
    'met1': (68, 20),
    'met1_label': (68, 5),
    'met1_pin': (68, 16),
    'nsdm': (93, 44),
    'psdm': (94, 20),
    'npc': (95, 20),
    'hvtp': (78, 44),
    'areaid_sc': (81, 4),
    'pr_boundary': (235, 4),
}
