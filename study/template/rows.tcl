# one inverter a row, each input contact one track above the last
proc probe_rows {count} {
    hv::begin probe_rows_$count [expr {$count * 1.44}]
    hv::rails
    hv::nwell
    set first [lindex [concat [hv::contact_tracks 1.20 [expr {[hv::value pact_top] - 1.60}]] 1.68] 0]
    for {set k 0} {$k < $count} {incr k} {
        hv::inverter [expr {0.155 + $k * 1.44}] [format %.3f [expr {$first + $k * 0.42}]] $k
    }
}
