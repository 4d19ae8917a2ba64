hv::begin misspelt_layer 1.44
hv::rails
hv::draw metl1 0.24 1.95 0.6 2.25
