proc fail {message} {
    puts stderr "hv: block: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}

set out build/block
set kit $::env(PDK_ROOT)/ihp-sg13g2
if {[catch {exec -ignorestderr tclsh layout/cells.tcl signoff/hv.toml} cells]} {
    fail "no cell list from layout/cells.tcl: $cells"
}

# technology and cell views
foreach file [list $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef tech/hv_site.lef \
                  {*}[lmap cell $cells {string cat lef/$cell.lef}]] {
    if {![file isfile $file]} { fail "no $file" }
    if {[catch {read_lef $file} message]} { fail "$file does not read as LEF ($message)" }
}
read_liberty lib/hv_tt_3p30V_25C.lib
read_verilog block/hv_block.v
link_design hv_block

# site as read
set site ""
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite hv_site]
    if {$found ne "NULL" && $found ne ""} { set site $found }
}
if {$site eq ""} { fail "tech/hv_site.lef has no SITE hv_site" }
set microns [[[ord::get_db] getTech] getDbUnitsPerMicron]
set site_width [expr {[$site getWidth] / double($microns)}]
set row_height [expr {[$site getHeight] / double($microns)}]

# core of 80 sites by 4 rows, 10 sites and one row of margin
initialize_floorplan -site hv_site \
    -die_area [list 0 0 [expr {100 * $site_width}] [expr {6 * $row_height}]] \
    -core_area [list [expr {10 * $site_width}] $row_height [expr {90 * $site_width}] [expr {5 * $row_height}]]

# routing tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [expr {$site_width / 2}] -x_pitch $site_width \
        -y_offset 0 -y_pitch 0.42 ;# the template's Metal1 pitch
}

# Put a tap at each row end, as its end cap, and taps 33 sites apart in every
# other row. LU.a and LU.b allow 20 um from any point to a tie; without end
# caps OpenROAD put the first tap 30 um into a row, and a narrow core got none.
# At -distance 15 the taps were 30 sites apart, which leaves 12.96 um between
# them, less than hv_fa_mirror_1's 13.92 um.
tapcell -distance 16 -tapcell_master hv_tap -endcap_master hv_tap

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
# Straps on Metal4, because the adder's Metal2 lies inside the cell.
define_pdn_grid -name core -pins Metal4 ;# the Metal4 straps are the supply pins
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.44 -pitch 9.6 -offset 2.4
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pins and placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 20 -verbose 0
set violations [drt::detailed_route_num_drvs]
if {$violations != 0} { fail "the router left $violations violations ($out/route_drc.rpt)" }

# fill
filler_placement {hv_fill_2 hv_fill_1}
check_placement -verbose

write_db $out/hv_block.odb
write_def $out/hv_block.def

# flow report
tee -quiet -variable area { report_design_area }
tee -quiet -variable wires { report_wire_length -detailed_route -summary }
set report [open $out/flow_report.txt w]
puts $report "# hv_block: written by block/flow.tcl"
puts $report "die_um [ord::get_die_area]"
puts $report "core_um [ord::get_core_area]"
puts $report "instances [llength [[ord::get_db_block] getInsts]]"
puts $report "router_violations $violations"
puts $report [string trim $area]
puts $report [string trim $wires]
close $report
