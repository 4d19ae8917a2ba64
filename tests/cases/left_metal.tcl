hv::begin left_metal 1.44
hv::rails
hv::draw metal1 0.085 1.95 0.6 2.25
