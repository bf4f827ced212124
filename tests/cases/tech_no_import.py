from lclayout.layout.layers import *

kit_minimum = {'poly.1a': 150}

output_map = {l_poly: poly}
