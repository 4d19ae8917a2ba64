package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests helpers.tcl]
source [file join $root layout cells.tcl]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set scratch [makeDirectory layout_scratch]
set cells [hv::library_cells [file join $root signoff hv.toml]]

proc layers {gds psd_y} {
    global python root
    set figures [dict create]
    foreach line [split [stdout_of $python [file join $root tests gds_layers.py] $gds $psd_y] \n] {
        if {![regexp {^(\w+) = ([-0-9.]+)$} $line -> key value]} {
            error "unparsed line '$line'"
        }
        dict set figures $key $value
    }
    return $figures
}

# Draw a case from tests/cases through a driver of its own; returns the exit
# status and the hv: lines.
proc draw_case {name {rcfile ""}} {
    global root magicrc scratch
    if {$rcfile eq ""} {
        set rcfile $magicrc
    }
    set driver [file join $scratch $name.driver.tcl]
    set handle [open $driver w]
    puts $handle [list source [file join $root layout hv.tcl]]
    puts $handle [list hv::main $name [file join $root tests cases $name.tcl] $scratch]
    close $handle
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $driver 2>@1} output]
    return [list $status [join [lsearch -all -inline [split $output \n] hv:*] " "]]
}

# BUILT CELLS
foreach cell $cells {
    set gds [file join $root build gds $cell.gds]
    test oxide-$cell "ThickGateOx covers the whole outline of $cell" -body {
        dict get [layers $gds 2.42] outline_without_thickgateox_um2
    } -result 0.0000
    test nbulay-$cell "$cell has no nBuLay" -body {
        dict get [layers $gds 2.42] nbulay_um2
    } -result 0.0000
    if {$cell ne "hv_tap"} {
        test psd-$cell "pSD covers the P half of $cell" -body {
            dict get [layers $gds 2.42] p_half_without_psd_um2
        } -result 0.0000
    }
}
test tap-1 {the tap's NWell tie is N+, with no pSD over it} -body {
    set figures [layers [file join $root build gds hv_tap.gds] 2.42]
    list [dict get $figures nwell_active_under_psd_um2] [expr {[dict get $figures nwell_active_without_psd_um2] > 0.2}]
} -result {0.0000 1}

# THE HELPER
test helper-1 {a missing GDS fails} -body {
    layers [file join $scratch none.gds] 2.42
} -returnCodes error -match glob -result "*can't read*"
test helper-2 {a cell with no outline fails} -body {
    set gds [file join $scratch no_outline.gds]
    exec $python -c "import klayout.db as db; l=db.Layout(); l.read('[file join $root build gds hv_inv_1.gds]'); l.clear_layer(l.layer(189,4)); l.write('$gds')" 2>@1
    layers $gds 2.42
} -returnCodes error -match glob -result "*no prBoundary*"
test helper-3 {a copy with its oxide removed shows the whole outline uncovered} -body {
    set gds [file join $scratch no_oxide.gds]
    exec $python -c "import klayout.db as db; l=db.Layout(); l.read('[file join $root build gds hv_inv_1.gds]'); l.clear_layer(l.layer(44,0)); l.write('$gds')" 2>@1
    dict get [layers $gds 2.42] outline_without_thickgateox_um2
} -result 7.2576

# LAYOUT PROCEDURES
test build-1 {an NMOS below the kit's minimum length stops the build} -body {
    draw_case short_nmos
} -match glob -result "1 *length 0.400 um is below the kit's minimum 0.45*"
test build-2 {a device request without its length stops the build} -body {
    draw_case garbled_device
} -match glob -result "1 *missing parameter 'l'*"
test build-3 {metal just past the cell's width stops the build} -body {
    draw_case wide_metal
} -match glob -result "1 *needs a width of 1.440 um, not 0.960 um*"
test build-4 {metal just past half of M1.b from the left edge stops the build} -body {
    draw_case left_metal
} -match glob -result "1 *x = 0.085 um, closer than half of M1.b to the left edge*"
test build-5 {metal at half of M1.b from the left edge builds} -body {
    list [lindex [draw_case left_metal_edge] 0] [file exists [file join $scratch gds left_metal_edge.gds]]
} -result {0 1}
test build-6 {an empty box stops the build} -body {
    draw_case empty_box
} -match glob -result "1 *empty box '0.600 1.950 0.600 2.250'*"
test build-7 {a width just past a whole number of sites stops the build} -body {
    draw_case part_site
} -match glob -result "1 *cell width 1.445 is not a whole number of 0.48 um sites*"
test build-8 {a pin of an unknown class stops the build} -body {
    draw_case pin_class
} -match glob -result "1 *pin A: class 'in' is not input, output or inout*"
test build-9 {a misspelt layer stops the build} -body {
    draw_case misspelt_layer
} -match glob -result "1 *unknown layer 'metl1'*"
test build-10 {a pin on a misspelt layer stops the build} -body {
    draw_case pin_layer
} -match glob -result "1 *unknown layer 'metl1'*"
test build-11 {a generator cell placed away from its device stops the build} -body {
    draw_case generator_offset
} -match glob -result "1 *the generator's cell lies at*"
test build-12 {a source that begins another cell stops the build and writes nothing} -body {
    lassign [draw_case wrong_name] status message
    list $status [string match "*begins cell 'hv_tielo', not 'wrong_name'*" $message] \
        [glob -nocomplain -directory $scratch */hv_tielo.* */wrong_name.*]
} -result {1 1 {}}
test build-13 {a source that begins no cell stops the build} -body {
    draw_case no_begin
} -match glob -result "1 *begins no cell*"
test build-14 {another technology stops the build} -body {
    draw_case left_metal_edge /dev/null
} -match glob -result "1 *the technology loaded is 'minimum', not ihp-sg13g2*"

test build-15 {a Metal2 strap puts a centred Via1 cut on each end and joins them on Metal2} -body {
    lassign [draw_case via_strap] status message
    set gds [file join $scratch gds via_strap.gds]
    list $status [stdout_of $python [file join $root tests gds_boxes.py] $gds 19 0] \
        [stdout_of $python [file join $root tests gds_boxes.py] $gds 10 0]
} -result {0 {0.310 2.005 0.500 2.195
1.210 2.005 1.400 2.195} {0.300 1.955 1.410 2.245}}
test build-16 {a Via1 off the grid stops the build} -body {
    draw_case via_off_grid
} -match glob -result "1 *Via1 x 0.4025 is off the 0.005 um grid*"

# GDS AND LEF CHECK
proc check_gds {gds lef name} {
    global python root
    stdout_of $python [file join $root layout check_gds.py] $gds $lef [file join $root tech hv_site.lef] $name
}
proc edited_lef {name from to} {
    global root scratch
    set handle [open [file join $root build lef $name.lef]]
    set text [read $handle]
    close $handle
    set path [file join $scratch $name.edited.lef]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}
test gds-1 {a built cell passes} -body {
    check_gds [file join $root build gds hv_inv_1.gds] [file join $root build lef hv_inv_1.lef] hv_inv_1
} -result "hv_inv_1: 1.440 x 5.040 um, GDS and LEF agree"
test gds-2 {a GDS of another cell fails} -body {
    check_gds [file join $root build gds hv_tap.gds] [file join $root build lef hv_inv_1.lef] hv_inv_1
} -returnCodes error -match glob -result {*top cells \['hv_tap'\], not \['hv_inv_1'\]*}
test gds-3 {a LEF one site wider than the GDS fails} -body {
    check_gds [file join $root build gds hv_inv_1.gds] [edited_lef hv_inv_1 "SIZE 1.440" "SIZE 1.920"] hv_inv_1
} -returnCodes error -match glob -result "*prBoundary of hv_inv_1*"
test gds-4 {a LEF off the site's height fails} -body {
    check_gds [file join $root build gds hv_inv_1.gds] [edited_lef hv_inv_1 "BY 5.040" "BY 5.000"] hv_inv_1
} -returnCodes error -match glob -result "*5.0 um high, the site 5.04 um*"
test gds-5 {a LEF with no SIZE fails} -body {
    check_gds [file join $root build gds hv_inv_1.gds] [edited_lef hv_inv_1 "SIZE" "SIZ"] hv_inv_1
} -returnCodes error -match glob -result "*has no SIZE*"
test gds-6 {a missing GDS fails} -body {
    check_gds [file join $scratch none.gds] [file join $root build lef hv_inv_1.lef] hv_inv_1
} -returnCodes error -match glob -result "*can't read*"
test gds-7 {an empty GDS fails} -body {
    close [open [file join $scratch empty.gds] w]
    check_gds [file join $scratch empty.gds] [file join $root build lef hv_inv_1.lef] hv_inv_1
} -returnCodes error -match glob -result "hv: *"

cleanupTests
