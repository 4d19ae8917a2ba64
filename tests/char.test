package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
set cases [file join $root tests cases]

proc wave {times values} {
    dict create time $times v $values
}

proc write_file {name text} {
    set path [makeFile "" $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# CROSSINGS
test char-1 {a crossing between samples is interpolated} -body {
    format %.4f [char::last_crossing {0 1 2} {0 0.4 1.2} 0.5 rise 0 2 out]
} -result 1.1250
test char-2 {a crossing just past the last sample fails} -body {
    char::last_crossing {0 1 2} {0 0.4 0.4999} 0.5 rise 0 2 out
} -returnCodes error -match glob -result "*out does not rise through 0.5 V*"
test char-3 {a sample on the level is one crossing} -body {
    char::crossings {0 1 2 3} {1 0.5 0.5 0} 0.5 fall 0 3
} -result 1.0
test char-4 {a falling edge is not taken as a rise} -body {
    char::crossings {0 1 2} {1 0.4 0} 0.5 rise 0 2
} -result {}

# SLEW
set vdd 1.0
test char-5 {slew with samples exactly at 20% and 80%} -body {
    set w [wave {0 1 2 3 4} {0 0.2 0.5 0.8 1.0}]
    dict set w in {0 1 1 1 1}
    set e [char::edge $w in v rise rise $vdd 0 4]
    list [format %.4f [dict get $e delay]] [format %.4f [dict get $e slew]]
} -result {1.5000 2.0000}
test char-6 {an output that stops just short of 80% fails} -body {
    set w [wave {0 1 2 3 4} {0 0.2 0.5 0.79 0.7999}]
    dict set w in {0 1 1 1 1}
    char::edge $w in v rise rise $vdd 0 4
} -returnCodes error -match glob -result "*output v does not rise through 0.8 V*"
test char-7 {a fall that starts just past 80% fails} -body {
    set w [wave {0 1 2 3 4} {0.7999 0.6 0.5 0.2 0}]
    dict set w in {0 1 1 1 1}
    char::edge $w in v rise fall $vdd 0 4
} -returnCodes error -match glob -result "*output v does not fall through 0.8 V*"
test char-8 {a falling slew with samples exactly at 80% and 20%} -body {
    set w [wave {0 1 2 3 4} {1.0 0.8 0.5 0.2 0}]
    dict set w in {0 1 1 1 1}
    format %.4f [dict get [char::edge $w in v rise fall $vdd 0 4] slew]
} -result 2.0000
test char-9 {an output left 1% off its rail fails} -body {
    char::settled [wave {0 1} {0 0.989}] v 1.0 1.0 1 "test"
} -returnCodes error -match glob -result "*not within 1% of 1.00 V*"

# WORST OF SIDE STATES
set base {{1 1 1} {1 1 1} {1 1 1}}
foreach {name i j} {top_left 0 0 top_right 0 2 bottom_left 2 0 bottom_right 2 2} {
    set high [lset base $i $j 9]
    set base {{1 1 1} {1 1 1} {1 1 1}}
    set low [lset base [expr {2 - $i}] [expr {2 - $j}] 5]
    set base {{1 1 1} {1 1 1} {1 1 1}}
    test char-worst-$name {largest delay in a corner, both orders} -body {
        list [char::table_max [char::worst_table [list $high $low]]] \
             [char::table_max [char::worst_table [list $low $high]]] \
             [lindex [char::worst_table [list $low $high]] [expr {2 - $i}] [expr {2 - $j}]]
    } -result [list [list 9 $i $j] [list 9 $i $j] 5]
}
test char-10 {tables of unequal shape fail} -body {
    char::worst_table {{{1 2} {3 4}} {{1 2 3} {3 4 5}}}
} -returnCodes error -match glob -result "*unequal shape*"

test char-worst-capacitance {the larger pin capacitance of two side states, both orders} -body {
    set a [dict create cell_rise {{1 2} {3 4}} rise_capacitance 0.004 fall_capacitance 0.006]
    set b [dict create cell_rise {{2 1} {4 3}} rise_capacitance 0.005 fall_capacitance 0.003]
    set ab [char::merge_sides [list $a $b]]
    set ba [char::merge_sides [list $b $a]]
    list [dict get $ab cell_rise] [dict get $ab rise_capacitance] [dict get $ab fall_capacitance] \
         [expr {$ab eq $ba}]
} -result {{{2 2} {4 4}} 0.005 0.006 1}
test char-pin-capacitance {the larger capacitance of an input over its arcs, both orders} -body {
    set entry [dict create area 1.0 info {function {Y A Z A} drive 1} leakage {{when !A value 1.0} {when A value 2.0}}]
    set tables [dict create cell_rise {{1}} cell_fall {{1}} rise_transition {{1}} fall_transition {{1}} \
        rise_power {{1}} fall_power {{1}}]
    set arc {input A sense positive_unate when ""}
    set small [dict merge $tables {rise_capacitance 0.002 fall_capacitance 0.007}]
    set large [dict merge $tables {rise_capacitance 0.004 fall_capacitance 0.003}]
    set result {}
    foreach order [list [list $small $large] [list $large $small]] {
        dict set entry arcs [list [dict create arc $arc output Y tables [lindex $order 0]] \
                                  [dict create arc $arc output Z tables [lindex $order 1]]]
        set text [char::cell_text hv_buf_2 $entry]
        regexp {rise_capacitance : (\S+);} $text -> rise
        regexp {fall_capacitance : (\S+);} $text -> fall
        lappend result $rise $fall
    }
    set result
} -result {0.004 0.007 0.004 0.007}

# LEAKAGE RUNS
proc leakage_log {text} {
    set dir [makeDirectory leakage_run]
    set handle [open [file join $dir ngspice.log] w]
    puts -nonewline $handle $text
    close $handle
    return [dict create cell hv_inv_1 dir $dir inputs A outputs Y info {function {Y !A} drive 1}]
}
test char-leakage-1 {leakage of each state, in pW} -body {
    set task [leakage_log "char: state 0 current -1e-13 Y 3.3\nchar: state 1 current -2e-13 Y 0.0\n"]
    lmap state [char::read_leakage $task tt] {list [dict get $state when] [format %.3f [dict get $state value]]}
} -result {{!A 0.330} {A 0.660}}
test char-leakage-2 {an output against the function fails} -body {
    char::read_leakage [leakage_log "char: state 0 current -1e-13 Y 2.9\nchar: state 1 current -2e-13 Y 0.0\n"] tt
} -returnCodes error -match glob -result "*with !A: Y reads 2.9 V, expected 3.3 V*"
test char-leakage-3 {a garbled current fails} -body {
    char::read_leakage [leakage_log "char: state 0 current nan Y 3.3\nchar: state 1 current -2e-13 Y 0.0\n"] tt
} -returnCodes error -match glob -result "*'nan' is not a number*"
test char-leakage-4 {a missing state fails} -body {
    char::read_leakage [leakage_log "char: state 0 current -1e-13 Y 3.3\n"] tt
} -returnCodes error -match glob -result "*lacks 'char: state 1 '*"

# WAVEFORM FILES
test char-11 {a missing waveform file fails} -body {
    char::read_waveforms [file join [temporaryDirectory] none.dat] {v(a)}
} -returnCodes error -match glob -result "*no waveform file*"
test char-12 {a garbled number fails} -body {
    char::read_waveforms [write_file garbled.dat "time v(a)\n0 0\n1e-9 x\n2e-9 1\n"] {v(a)}
} -returnCodes error -match glob -result "*'x' is not a number*"
test char-12-nan {nan and inf are no numbers} -body {
    list [catch {char::read_waveforms [write_file nan.dat "time v(a)\n0 0\n1e-9 nan\n2e-9 1\n"] {v(a)}}] \
         [char::is_number inf] [char::is_number -1.5e-12] [char::is_number 3]
} -result {1 0 1 1}
test char-13 {a short row fails} -body {
    char::read_waveforms [write_file short.dat "time v(a)\n0 0\n1e-9\n2e-9 1\n"] {v(a)}
} -returnCodes error -match glob -result "*1 fields, expected 2*"
test char-14 {other vectors fail} -body {
    char::read_waveforms [write_file other.dat "time v(b)\n0 0\n1e-9 0\n2e-9 1\n"] {v(a)}
} -returnCodes error -match glob -result "*expected 'time v(a)'*"
test char-15 {time running backwards fails} -body {
    char::read_waveforms [write_file back.dat "time v(a)\n0 0\n2e-9 0\n1e-9 1\n"] {v(a)}
} -returnCodes error -match glob -result "*time runs backwards*"
test char-16 {an empty file fails} -body {
    char::read_waveforms [write_file empty.dat ""] {v(a)}
} -returnCodes error -match glob -result "*too few*"

# INTEGRALS
test char-17 {a triangle integrates exactly, also over part of it} -body {
    list [char::integral {0 1 2} {0 2 0} 0 2] [char::integral {0 1 2} {0 2 0} 0.5 1.5]
} -result {2.0 1.5}
test char-18 {an integral past the waveform fails} -body {
    char::integral {0 1 2} {0 2 0} 0 3
} -returnCodes error -match glob -result "*outside the waveform*"

# FUNCTIONS AND ARCS
test char-19 {inverter and buffer senses} -body {
    list [lmap a [char::arcs !A A] {dict get $a sense}] [lmap a [char::arcs A A] {dict get $a sense}]
} -result {negative_unate positive_unate}
test char-20 {a NAND2 arc has one side state} -body {
    lmap a [char::arcs {!(A&B)} {A B}] {list [dict get $a input] [dict get $a sides] [dict get $a when]}
} -result {{A {{B 1}} {}} {B {{A 1}} {}}}
test char-21 {an XOR arc splits by side state with its when} -body {
    lmap a [char::arcs {A^B} {A B}] {list [dict get $a input] [dict get $a sense] [dict get $a when]}
} -result {{A positive_unate !B} {A negative_unate B} {B positive_unate !A} {B negative_unate A}}
test char-22 {a constant has no arc} -body {
    char::arcs 1 {}
} -result {}
test char-23 {a function naming no input fails} -body {
    char::evaluate {!C} {A 0}
} -returnCodes error -match glob -result "*names C, which is no input*"
test char-24 {a garbled function fails} -body {
    char::evaluate {A &} {A 0}
} -returnCodes error -match glob -result "*garbled function*"
test char-25 {AOI21 function} -body {
    lmap s [char::states {A1 A2 B1}] {char::evaluate {!((A1&A2)|B1)} $s}
} -result {1 0 1 0 1 0 0 0}

# KIT
test char-26 {a wrong kit name fails} -setup {
    set saved $char::library(kit)
    set char::library(kit) nokit
} -body {
    char::kit_root
} -cleanup {
    set char::library(kit) $saved
} -returnCodes error -match glob -result "*kit 'nokit' is not ihp-sg13g2*"
test char-27 {a PDK_ROOT without the kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nokit_root]
} -body {
    char::kit_root
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*no kit ihp-sg13g2 under*"
test char-28 {an unknown corner fails} -body {
    char::corner_info nokit_corner
} -returnCodes error -match glob -result "*unknown corner 'nokit_corner'*"
test char-29 {a cell with no description fails} -body {
    char::cell_info hv_none_1
} -returnCodes error -match glob -result "*no description of cell hv_none_1*"

# STAND-IN RUNS
# The whole characteriser on a stand-in ngspice whose waveforms have known
# delays, slews, charges and capacitance.
set bin [makeDirectory standin_bin]
set handle [open [file join $bin ngspice] w]
puts $handle "#!/bin/sh\nexec tclsh [file join $cases ngspice_standin.tcl] \"\$@\""
close $handle
file attributes [file join $bin ngspice] -permissions 0755

proc standin {mode} {
    global bin cases env
    set out [makeDirectory standin_$mode]
    set lib [file join $out hv_test.lib]
    set handle [open $lib w]
    puts $handle "stale"
    close $handle
    set saved $env(PATH)
    set env(PATH) "$bin:$env(PATH)"
    set env(STANDIN_MODE) $mode
    set status [catch {char::main [list tt --cells hv_inv_1 --jobs 2 --extracted [file join $cases char] \
        --lef [file join $cases char] --out $out --lib $lib]} message]
    set env(PATH) $saved
    unset env(STANDIN_MODE)
    return [list $status $message [file exists $lib] $lib $out]
}

proc lib_value {lib cell pin group table i j} {
    char::table_entry [char::find_table [char::read_liberty $lib] $cell $pin $group $table] $i $j $table
}

test char-30 {known waveforms give known tables} -body {
    lassign [standin normal] status message exists lib
    if {$status} {
        error $message
    }
    set result {}
    foreach {group table expected} {
        timing cell_rise 0.15 timing cell_fall 0.15 timing rise_transition 0.12 timing fall_transition 0.12
        internal_power rise_power 0.033 internal_power fall_power 0.0
    } {
        foreach {i j} {0 0 2 3 4 4} {
            set value [lib_value $lib hv_inv_1 Y $group $table $i $j]
            if {abs($value - $expected) > 1e-4} {
                lappend result "$table $i $j: $value, expected $expected"
            }
        }
    }
    set handle [open $lib]
    set text [read $handle]
    close $handle
    regexp {capacitance : (\S+);} $text -> capacitance
    regexp {when : "!A";\s+value : (\S+);} $text -> leakage
    lappend result $capacitance $leakage
} -result {0.005 0.33}
test char-31 {the run folder holds one thread and the kit's name} -body {
    set dir [file join [temporaryDirectory] standin_normal hv_inv_1 arc0.0]
    set handle [open [file join $dir .spiceinit]]
    set init [string trim [read $handle]]
    close $handle
    set handle [open [file join $dir ngspice.log]]
    set log [read $handle]
    close $handle
    list [lindex [split $init \n] end] [regexp {char: PDK=ihp-sg13g2\n} $log]
} -result {{set num_threads=1} 1}
foreach {mode pattern} {
    missing   "*no waveform file*point_3.dat*"
    truncated "*point 3: the waveform ends at*short of its stop time*"
    stuck     "*point 3*does not fall through 1.65 V*"
    error     "*ngspice reports 'Error: measure*"
    exit      "*ngspice failed*"
} {
    test char-standin-$mode "$mode output fails and writes no table" -body {
        lassign [standin $mode] status message exists
        list $status [string match $pattern $message] $exists
    } -result {1 1 0}
}

# LIBERTY READER AND SPECIFY
set liberty {library (x) {
  /* comment */
  cell (hv_inv_1) {
    area : 1.0;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.5, 0.6", \
                  "0.7, 0.8, 0.9");
        }
        cell_fall (delay_5x5) {
          values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9");
        }
      }
    }
  }
}
}
test char-32 {specify takes row and column as asked, rise before fall} -body {
    char::specify_lines [char::liberty_parse $liberty] hv_inv_1 1 2
} -result {{(A => Y) = (0.600, 1.600);}}
test char-33 {a when becomes a condition} -body {
    set text [string map {{related_pin : "A";} {related_pin : "A"; when : "!B&C";}} $liberty]
    char::specify_lines [char::liberty_parse $text] hv_inv_1 0 0
} -result {{if (~B && C) (A => Y) = (0.100, 1.100);}}
test char-34 {an unclosed group fails} -body {
    char::liberty_parse [string range $liberty 0 end-3]
} -returnCodes error -match glob -result "*expected '\}'*"
test char-35 {an unclosed string fails} -body {
    char::liberty_parse {library (x) { a : "b; }}
} -returnCodes error -match glob -result "*unclosed string*"
test char-36 {a table entry out of range fails} -body {
    char::specify_lines [char::liberty_parse $liberty] hv_inv_1 3 0
} -returnCodes error -match glob -result "*no entry at row 3*"
test char-37 {a missing cell fails} -body {
    char::specify_lines [char::liberty_parse $liberty] hv_buf_2 0 0
} -returnCodes error -match glob -result "*no cell hv_buf_2*"
test char-38 {a hand model with its own specify fails} -body {
    set path [write_file own.v "module hv_inv_1 (input A, output Y);\n  specify\n  endspecify\nendmodule\n"]
    char::verilog_text $path x.lib [char::liberty_parse $liberty] hv_inv_1 0 0
} -returnCodes error -match glob -result "*its own specify*"
test char-39 {a hand model of another module fails} -body {
    set path [write_file other.v "module hv_inv_2 (input A, output Y);\nendmodule\n"]
    char::verilog_text $path x.lib [char::liberty_parse $liberty] hv_inv_1 0 0
} -returnCodes error -match glob -result "*no module hv_inv_1*"
test char-40 {a garbled value fails} -body {
    char::specify_lines [char::liberty_parse [string map {0.5 0.5x} $liberty]] hv_inv_1 1 1
} -returnCodes error -match glob -result "*'0.5x' is not a number*"
test char-41 {a table that the Liberty lacks fails} -body {
    char::find_table [char::liberty_parse $liberty] hv_inv_1 Y timing rise_transition
} -returnCodes error -match glob -result "*no rise_transition under hv_inv_1 pin Y timing*"

cleanupTests
