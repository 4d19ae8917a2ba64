hv::begin via_strap 1.92
hv::rails
hv::draw metal1 0.30 1.80 0.51 2.40
hv::draw metal1 1.20 1.80 1.41 2.40
hv::strap 2.10 0.405 1.305
