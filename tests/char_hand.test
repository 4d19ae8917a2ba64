package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
source [file join $root char compare.tcl]

# HAND DECK
# tests/cases/hand_inv_tt.sp times one falling input edge with .meas, Gear
# integration and a 5 ps step, apart from the characteriser's decks and
# waveform arithmetic. Its slew and load are the third entries of the index.
proc hand_run {{cell hv_inv_1} {deck hand_inv_tt.sp} {names {delay_rise energy_rise}}} {
    global root
    set dir [makeDirectory [file rootname $deck]]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set netlist [file join $root build extracted $cell.spice]
    foreach path [list $models $netlist] {
        if {![file readable $path]} {
            error "no $path"
        }
    }
    set handle [open [file join $root tests cases $deck]]
    set deck [string map [list @MODELS@ $models @NETLIST@ $netlist] [read $handle]]
    close $handle
    char::prepare $dir $deck
    set here [pwd]
    cd $dir
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    set result {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the hand run"
        }
        lappend result $value
    }
    return $result
}


set lib [file join $root build lib hv_tt_3p30V_25C.lib]

# Rise and fall delays differ by about 13% here, so 2% catches a swapped
# edge; the energies of the two edges differ by a factor of 20.
test hand-1 {hv_inv_1 rise delay and rise energy against a hand-written run} -body {
    lassign [hand_run] delay energy
    set library [char::read_liberty $lib]
    set table_delay [char::table_entry [char::find_table $library hv_inv_1 Y timing cell_rise] 2 2 cell_rise]
    set table_energy [char::table_entry [char::find_table $library hv_inv_1 Y internal_power rise_power] 2 2 rise_power]
    set delay_error [expr {abs($table_delay / ($delay * 1e9) - 1)}]
    set energy_error [expr {abs($table_energy / ($energy * 1e12) - 1)}]
    puts "hand-1: delay [format %.4f [expr {$delay * 1e9}]] ns by hand, $table_delay ns in Liberty;\
          energy [format %.5f [expr {$energy * 1e12}]] pJ by hand, $table_energy pJ in Liberty"
    list [expr {$delay_error < 0.02}] [expr {$energy_error < 0.05}]
} -result {1 1}

# tests/cases/hand_adder_tt.sp runs A up and down under B = CI = 0 at a
# 1 ps step, at the point of the third slew and the largest load, where the
# per-point step is 40 ps. S's rise and fall transitions there are 13% apart,
# so the bound of 1% or 1 ps catches a swapped edge.
test hand-2 {hv_fa_mirror_1 S delays and transitions at the largest step against a hand-written 1 ps run} -body {
    set hand [hand_run hv_fa_mirror_1 hand_adder_tt.sp {delay_rise delay_fall slew_rise slew_fall}]
    set library [char::read_liberty $lib]
    set tables [char::timing_tables $library]
    set key {hv_fa_mirror_1 S A !B&!CI}
    set result {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} value $hand {
        set entry [lindex [dict get $tables $key $name] 2 4]
        set value [expr {$value * 1e9}]
        puts "hand-2: $name [format %.5f $value] ns by hand, $entry ns in Liberty"
        lappend result [expr {abs($entry - $value) <= max(0.01 * $value, 0.001)}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
