hv::begin hv_tap 1.44
hv::lef_class "CORE WELLTAP"
hv::rails

set bottom [hv::value nact_bottom]
set top [hv::value pact_top]
set well [hv::value nwell_y]
set height [hv::value height]

# The NWell holds the tie by NW.e1 and so runs 0.11 um past both sides; every
# abutted cell has NWell in the same band.
hv::nwell -0.11 1.55

# pSD over the P half but for a hole around the NWell tie (pSD.d)
hv::psd_hint [list \
    [list 0.00 $well 0.33 $height] \
    [list 1.11 $well 1.44 $height] \
    [list 0.33 $well 1.11 [expr {$top - 1.02}]] \
    [list 0.33 [expr {$top - 0.06}] 1.11 $height]]

# SUBSTRATE TIE
hv::draw hvpsd 0.51 $bottom 0.93 [expr {$bottom + 0.60}]
hv::draw hvpsc 0.64 [expr {$bottom + 0.07}] 0.80 [expr {$bottom + 0.53}]
hv::draw metal1 0.51 -0.24 0.93 [expr {$bottom + 0.60}]

# NWELL TIE
hv::draw hvnsd 0.51 [expr {$top - 0.84}] 0.93 [expr {$top - 0.24}]
hv::draw hvnsc 0.64 [expr {$top - 0.77}] 0.80 [expr {$top - 0.31}]
hv::draw metal1 0.51 [expr {$top - 0.84}] 0.93 [expr {$height + 0.24}]
