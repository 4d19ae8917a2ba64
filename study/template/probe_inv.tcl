hv::begin probe_inv 1.44
hv::rails
hv::nwell
set tracks [hv::contact_tracks 1.20 [expr {[hv::value pact_top] - 1.60}]]
hv::inverter 0.155 [lindex [concat $tracks 1.68] 0]
