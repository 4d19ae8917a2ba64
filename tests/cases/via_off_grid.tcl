hv::begin via_off_grid 1.44
hv::rails
hv::via1 0.4025 2.10
