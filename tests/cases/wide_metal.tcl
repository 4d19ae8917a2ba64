hv::begin wide_metal 0.96
hv::rails
hv::draw metal1 0.24 1.95 0.88 2.25
