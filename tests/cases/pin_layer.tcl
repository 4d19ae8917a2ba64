hv::begin pin_layer 1.44
hv::rails
hv::draw metal1 0.135 1.95 0.795 2.25
hv::pin A metl1 0.135 1.95 0.795 2.25 input signal
