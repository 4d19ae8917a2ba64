hv::begin probe_rows_3 [expr {3 * 1.44}]
hv::rails
hv::nwell

# one inverter a row, each input contact one track above the last
set first [lindex [concat [hv::contact_tracks 1.20 [expr {[hv::value pact_top] - 1.60}]] 1.68] 0]
for {set k 0} {$k < 3} {incr k} {
    hv::inverter [expr {0.155 + $k * 1.44}] [format %.3f [expr {$first + $k * 0.42}]] $k
}
