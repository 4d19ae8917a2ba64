hv::begin short_nmos 1.44
hv::rails
hv::device sg13_hv_nmos 0.155 0.40 w 0.80 l 0.40
