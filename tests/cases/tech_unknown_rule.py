from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

width_rules = [(l_poly, 'poly.1') if rule[1] == 'poly.1a' else rule for rule in width_rules]
