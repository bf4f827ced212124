from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

kit_minimum['li.3'] -= 5
min_spacing[(l_metal1, l_metal1)] = kit_minimum['li.3']
minimum_notch[l_metal1] = kit_minimum['li.3']
