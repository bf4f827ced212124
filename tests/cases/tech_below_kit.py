from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

spacing_rules = [rule + (kit_minimum['li.3'] - 5,) if rule[2] == 'li.3' else rule for rule in spacing_rules]
min_spacing[(l_metal1, l_metal1)] = kit_minimum['li.3'] - 5
