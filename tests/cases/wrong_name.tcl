hv::begin hv_tielo 1.44
hv::rails
hv::nwell
