package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [makeDirectory layout_scratch]

proc layers {gds psd_y} {
    global python root
    set figures [dict create]
    foreach line [split [exec $python [file join $root tests gds_layers.py] $gds $psd_y] \n] {
        if {![regexp {^(\w+) = ([-0-9.]+)$} $line -> key value]} {
            error "unparsed line '$line'"
        }
        dict set figures $key $value
    }
    return $figures
}

# Draw a case from tests/cases; returns the exit status and the hv: lines.
proc draw_case {name} {
    global root magicrc scratch
    set status [catch {exec env HV_CELL=$name HV_SOURCE=[file join $root tests cases $name.tcl] HV_BUILD=$scratch \
        magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl] 2>@1} output]
    return [list $status [join [lsearch -all -inline [split $output \n] hv:*] " "]]
}

# BUILT CELLS
foreach cell {hv_inv_1 hv_tiehi hv_tielo hv_tap hv_fill_1 hv_fill_2} {
    set gds [file join $root build gds $cell.gds]
    test oxide-$cell "ThickGateOx covers the whole outline of $cell" -body {
        dict get [layers $gds 2.42] outline_without_thickgateox_um2
    } -result 0.0000
    test nbulay-$cell "$cell has no nBuLay" -body {
        dict get [layers $gds 2.42] nbulay_um2
    } -result 0.0000
}
foreach cell {hv_inv_1 hv_tiehi hv_tielo hv_fill_1 hv_fill_2} {
    set gds [file join $root build gds $cell.gds]
    test psd-$cell "pSD covers the P half of $cell" -body {
        dict get [layers $gds 2.42] p_half_without_psd_um2
    } -result 0.0000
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
    exec $python -c "import klayout.db as db; l=db.Layout(); l.read('[file join $root build gds hv_inv_1.gds]'); l.clear_layer(l.layer(189,4)); l.write('$gds')"
    layers $gds 2.42
} -returnCodes error -match glob -result "*no prBoundary*"
test helper-3 {a copy with its oxide removed shows the whole outline uncovered} -body {
    set gds [file join $scratch no_oxide.gds]
    exec $python -c "import klayout.db as db; l=db.Layout(); l.read('[file join $root build gds hv_inv_1.gds]'); l.clear_layer(l.layer(44,0)); l.write('$gds')"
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

cleanupTests
