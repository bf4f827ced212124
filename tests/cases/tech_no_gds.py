from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

del output_map[l_metal2]
