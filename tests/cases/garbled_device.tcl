hv::begin garbled_device 1.44
hv::rails
hv::device sg13_hv_pmos 0.155 3.04 w 1.6
