# hv_block: floorplan, taps, power grid, pins, placement, routing and fill.
# From the project's root: openroad -no_init -exit block/flow.tcl
# Writes build/block/hv_block.odb, hv_block.def and flow_report.txt.

set out build/block
set kit $::env(PDK_ROOT)/ihp-sg13g2
set cells [exec tclsh layout/cells.tcl signoff/hv.toml]

proc fail {message} {
    puts stderr "hv: block: $message"
    exit 1
}

# kit's technology LEF for the layers, ours for the site and cells
foreach file [list $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef tech/hv_site.lef \
                  {*}[lmap cell $cells {string cat lef/$cell.lef}]] {
    if {![file isfile $file]} { fail "no $file" }
    read_lef $file
}
read_liberty lib/hv_tt_3p30V_25C.lib
read_verilog block/hv_block.v
link_design hv_block

# floorplan: core of 60 sites by 4 rows, 10 sites and one row of margin
set site_w 0.48
set row_h 5.04
initialize_floorplan -site hv_site \
    -die_area [list 0 0 [expr {80 * $site_w}] [expr {6 * $row_h}]] \
    -core_area [list [expr {10 * $site_w}] $row_h [expr {70 * $site_w}] [expr {5 * $row_h}]]

# tracks of the template: 0.42 um across the rows, the site's 0.48 um along them
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# taps at both row ends and at most 15 um apart (finding R5)
tapcell -distance 15 -tapcell_master hv_tap -endcap_master hv_tap

# power grid: Metal1 rails, Metal2 straps; the straps are the supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal2
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal2 -width 0.44 -pitch 9.6 -offset 2.4
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
check_placement -verbose

set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 20 -verbose 0
set violations [drt::detailed_route_num_drvs]
if {$violations != 0} { fail "the router left $violations violations ($out/route_drc.rpt)" }

filler_placement {hv_fill_2 hv_fill_1}
check_placement -verbose

write_db $out/hv_block.odb
write_def $out/hv_block.def

# OpenROAD's own figures, as it prints them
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
