hv::begin empty_box 1.44
hv::rails
hv::draw metal1 0.60 1.95 0.60 2.25
