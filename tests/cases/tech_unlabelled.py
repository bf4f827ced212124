from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

min_spacing[(l_poly, l_metal1)] = 170
