from pathlib import Path

exec(Path(__file__).parents[2].joinpath('tech', 'sky130a_hd.py').read_text())

gate_extension = kit_minimum['poly.8'] - 5
