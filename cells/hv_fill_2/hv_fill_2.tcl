hv::begin hv_fill_2 [expr {2 * 0.48}]
hv::lef_class "CORE SPACER"
hv::rails
hv::nwell
