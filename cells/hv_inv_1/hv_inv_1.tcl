hv::begin hv_inv_1 1.44
hv::rails
hv::nwell
hv::inverter 0.155 2.10
