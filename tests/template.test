package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. layout template.tcl]

# GRID
test grid-1 {a grid point passes} -body {hv::on_grid 0.005} -result 0.005
test grid-2 {just past a grid step fails} -body {hv::on_grid 0.0051} -returnCodes error -match glob -result "*off the 0.005 um grid*"
test grid-3 {just short of a grid step fails} -body {hv::on_grid 1.4449} -returnCodes error -match glob -result "*off the 0.005 um grid*"
test grid-4 {a garbled coordinate fails} -body {hv::on_grid 0.8u} -returnCodes error -match glob -result "*not a number*"
test grid-5 {a missing coordinate fails} -body {hv::on_grid ""} -returnCodes error -match glob -result "*not a number*"

# TRACKS
test track-1 {the VDD rail lies on track 12} -body {hv::m1_track 5.04} -result 12
test track-2 {just past a track fails} -body {hv::m1_track 2.105} -returnCodes error -match glob -result "*not on a Metal1 track*"
test track-3 {Metal2 track 2} -body {hv::m2_x 2} -result 1.200
test track-4 {a garbled Metal2 index fails} -body {hv::m2_x 1.5} -returnCodes error -match glob -result "*not an integer*"

# PIN ACCESS
test access-1 {hv_inv_1's A pin lands a via at the first crossing} -body {hv::pin_access {0.135 1.95 0.795 2.25}} -result {0.240 2.100}
test access-2 {a pin just short of the via's enclosure has no landing} -body {hv::pin_access {0.14 1.95 0.795 2.25}} -returnCodes error -match glob -result "*no Via1 landing*"
test access-3 {a vertical strip takes the via turned} -body {hv::pin_access {1.095 0.47 1.305 4.57}} -result {1.200 0.840}
test access-4 {a strip just too narrow for the via has no landing} -body {hv::pin_access {1.096 0.47 1.305 4.57}} -returnCodes error -match glob -result "*no Via1 landing*"
test access-5 {a garbled pin box fails} -body {hv::pin_access {1.0 2.0 1.3}} -returnCodes error -match glob -result "*four numbers*"

# DEVICES
test reach-1 {a pad stretches right to the next Metal2 track} -body {hv::reach_track {1.84 1.53 2.14 1.83} right} -result {1.840 1.530 2.265 1.830}
test reach-2 {a pad stretches left to the track before it} -body {hv::reach_track {2.67 1.95 2.97 2.25} left} -result {2.535 1.950 2.970 2.250}
test reach-3 {a pad that already holds a landing stays as it is} -body {hv::reach_track {0.13 1.95 0.45 2.25} right} -result {0.130 1.950 0.450 2.250}
test reach-4 {a pad left of the first track has none to its left} -body {hv::reach_track {0.09 1.95 0.30 2.25} left} -returnCodes error -match glob -result "*no Metal2 track to its left*"
test reach-5 {a pad too low for the via fails} -body {hv::reach_track {1.84 1.60 2.14 1.76} right} -returnCodes error -match glob -result "*no Via1 landing*"
test reach-6 {a garbled side fails} -body {hv::reach_track {1.84 1.53 2.14 1.83} up} -returnCodes error -match glob -result "*not left or right*"

source [file join [file dirname [file normalize [info script]]] .. layout hv.tcl]
set pairs {{n0 p0} {n1 p1}}
test chain-1 {diffusions of a chain: left columns, then the last pair's right one} -body {
    lmap k {0 1 2} {hv::chain_column $pairs $k 1}
} -result {{p0 0} {p1 0} {p1 1}}
test chain-2 {a diffusion past the chain's end fails} -body {hv::chain_column $pairs 3 0} -returnCodes error -match glob -result "*2 pairs has no diffusion '3'*"

test device-1 {the kit's minimum NMOS passes} -body {hv::check_device sg13_hv_nmos 0.15 0.45} -result {0.150 0.450}
test device-2 {an NMOS just below the minimum length fails} -body {hv::check_device sg13_hv_nmos 0.8 0.445} -returnCodes error -match glob -result "*length 0.445 um is below the kit's minimum 0.45*"
test device-3 {a PMOS just below the minimum length fails} -body {hv::check_device sg13_hv_pmos 1.6 0.395} -returnCodes error -match glob -result "*length 0.395 um is below the kit's minimum 0.4*"
test device-4 {a PMOS just below the minimum width fails} -body {hv::check_device sg13_hv_pmos 0.145 0.4} -returnCodes error -match glob -result "*width 0.145 um is below*"
test device-5 {a thin-oxide device is refused} -body {hv::check_device sg13_lv_nmos 1 0.13} -returnCodes error -match glob -result "*unknown device 'sg13_lv_nmos'*"
test device-6 {a width with a unit is garbled} -body {hv::check_device sg13_hv_nmos 0.8u 0.45} -returnCodes error -match glob -result "*not a number*"

# PARAMETERS
test params-1 {defaults and given values} -body {hv::params dev {w l} {nf 1} {w 0.8 l 0.45}} -result {nf 1 w 0.8 l 0.45}
test params-2 {a missing parameter fails} -body {hv::params dev {w l} {nf 1} {w 0.8}} -returnCodes error -match glob -result "*missing parameter 'l'*"
test params-3 {an odd list fails} -body {hv::params dev {w l} {} {w 0.8 l}} -returnCodes error -match glob -result "*must come in pairs*"
test params-4 {an unknown key fails} -body {hv::params dev {w l} {} {w 0.8 l 0.45 wdith 1}} -returnCodes error -match glob -result "*unknown parameter 'wdith'*"

# EXTENTS
test bbox-1 {union, one order} -body {hv::bbox_union {{0.1 0.2 0.5 0.6} {0.3 -0.1 0.9 0.4}}} -result {0.1 -0.1 0.9 0.6}
test bbox-2 {union, other order} -body {hv::bbox_union {{0.3 -0.1 0.9 0.4} {0.1 0.2 0.5 0.6}}} -result {0.1 -0.1 0.9 0.6}
test bbox-3 {no boxes fails} -body {hv::bbox_union {}} -returnCodes error -match glob -result "*no boxes*"
test bbox-4 {a box of three numbers fails} -body {hv::bbox_union {{0 0 1}}} -returnCodes error -match glob -result "*four numbers*"
test bbox-5 {corners out of order fail} -body {hv::bbox_union {{1 0 0 1}}} -returnCodes error -match glob -result "*out of order*"
test width-1 {largest edge, one order} -body {hv::cell_width {1.20 1.35}} -result 1.440
test width-2 {largest edge, other order} -body {hv::cell_width {1.35 1.20}} -result 1.440
test width-3 {just past a site takes one more} -body {hv::cell_width {1.355}} -result 1.920
test width-4 {garbled edge fails} -body {hv::cell_width {1.2 x}} -returnCodes error -match glob -result "*not a number*"
test width-5 {no edges fails} -body {hv::cell_width {}} -returnCodes error -match glob -result "*no shapes*"

# CONTACT ROWS
test rows-1 {three rows in the 5.04 um gap of the reference inverter} -body {hv::contact_tracks 1.20 3.04} -result {1.680 2.100 2.520}
test rows-2 {two rows in the 4.62 um gap} -body {hv::contact_tracks 1.20 2.62} -result {1.680 2.100}
test rows-3 {an NMOS just past the clearance loses the lowest row} -body {hv::contact_tracks 1.465 3.04} -result {2.100 2.520}
test rows-4 {a PMOS just past the clearance loses the highest row} -body {hv::contact_tracks 1.20 2.735} -result {1.680 2.100}

# BOXES AND SITES
test box-1 {a box one grid step wide passes} -body {hv::box_check 0.6 1.95 0.605 2.25} -result {0.600 1.950 0.605 2.250}
test box-2 {a box of no width fails} -body {hv::box_check 0.6 1.95 0.6 2.25} -returnCodes error -match glob -result "*empty box*"
test box-3 {a box with its corners swapped fails} -body {hv::box_check 0.6 2.25 0.9 1.95} -returnCodes error -match glob -result "*empty box*"
test sites-1 {three sites} -body {hv::sites 1.44} -result 3
test sites-2 {just past a whole site fails} -body {hv::sites 1.445} -returnCodes error -match glob -result "*not a whole number of 0.48 um sites*"
test sites-3 {no width fails} -body {hv::sites 0} -returnCodes error -match glob -result "*not a whole number*"
test pin-1 {an unknown pin class fails} -body {hv::pin_kind A in signal} -returnCodes error -match glob -result "*class 'in' is not*"
test pin-2 {an unknown pin use fails} -body {hv::pin_kind VDD inout supply} -returnCodes error -match glob -result "*use 'supply' is not*"
test extent-1 {metal at half of M1.b from the left edge passes} -body {hv::metal_extent c {{0.09 1 0.5 2}} 1.44} -result {}
test extent-2 {metal just past it fails} -body {hv::metal_extent c {{0.085 1 0.5 2}} 1.44} -returnCodes error -match glob -result "*closer than half of M1.b*"
test extent-3 {the leftmost box decides, in either order} -body {
    list [catch {hv::metal_extent c {{0.5 1 0.9 2} {0.085 1 0.5 2}} 1.44}] [catch {hv::metal_extent c {{0.085 1 0.5 2} {0.5 1 0.9 2}} 1.44}]
} -result {1 1}
test margin-1 {PMOS margins with and without DigiBnd} -body {
    list [hv::generator_margin sg13_hv_pmos 0] [hv::generator_margin sg13_hv_pmos 1] [hv::generator_margin sg13_hv_nmos 0]
} -result {{0.62 0.62} {0.31 0.31} {0 0.18}}
test margin-2 {an unknown device has no margin} -body {hv::generator_margin sg13_lv_pmos 0} -returnCodes error -match glob -result "*no generator margin*"
test place-1 {a generator cell one step off fails} -body {
    hv::placement_check pmos_0 {0.000 2.420 2.000 5.040} {0.005 2.420 2.000 5.040}
} -returnCodes error -match glob -result "*lies at*"
test place-2 {an empty placement fails} -body {hv::placement_check pmos_0 {} {0 0 1 1}} -returnCodes error -match glob -result "*lies at*"

# TEMPLATE
test template-1 {5.04 um template} -body {
    set d [hv::set_height 5.04]
    list [dict get $d nwell_y] [dict get $d psd_y] [dict get $d wn_max] [dict get $d pact_top]
} -result {2.420 2.420 1.400 4.640}
test template-2 {a height off the Metal1 grid fails} -body {hv::set_height 4.83} -returnCodes error -match glob -result "*not on a Metal1 track*"
test template-3 {DigiBnd relaxes the N to P gap} -body {
    set d [hv::set_height 4.20 1]
    list [dict get $d nwell_y] [dict get $d psd_y] [dict get $d nact_top_max]
} -result {1.890 1.800 1.580}
test template-4 {a garbled DigiBnd flag fails} -body {hv::set_height 5.04 yes} -returnCodes error -match glob -result "*must be 0 or 1*"
hv::set_height 5.04 0

cleanupTests
