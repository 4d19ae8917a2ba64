hv::begin hv_fill_1 [expr {1 * 0.48}]
hv::lef_class "CORE SPACER"
hv::rails
hv::nwell
