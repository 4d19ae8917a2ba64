hv::begin left_metal_edge 1.44
hv::rails
hv::draw metal1 0.09 1.95 0.6 2.25
