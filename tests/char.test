package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
source [file join $root char compare.tcl]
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
test char-leakage-5 {leakage below zero by up to 1 pA times VDD is written as 0, just past it fails} -body {
    set states [char::read_leakage [leakage_log "char: state 0 current 1e-12 Y 3.3\nchar: state 1 current 1e-18 Y 0.0\n"] tt]
    set result [lmap state $states {dict get $state value}]
    lappend result [catch {char::read_leakage [leakage_log "char: state 0 current 1.01e-12 Y 3.3\nchar: state 1 current -2e-13 Y 0.0\n"] tt} message]
    lappend result [string match "*with !A: leakage -3.333 pW, more than 1 pA times VDD into the supply*" $message]
} -result {0.0 0.0 1 1}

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

# PORTS
proc plan_ports {name} {
    global cases
    char::plan tt hv_inv_1 [dict create extracted [file join $cases char_ports $name] out [makeDirectory ports_$name]]
}
test char-ports-1 {a port that the description does not name fails} -body {
    plan_ports extra
} -returnCodes error -match glob -result "*hv_inv_1: port SUB of */extra/hv_inv_1.spice is no pin of the cell's description (A, Y, VDD, VSS)"
test char-ports-2 {a pin of the description with no port fails} -body {
    plan_ports missing
} -returnCodes error -match glob -result "*hv_inv_1 has no port A in *"
test char-ports-3 {a port named twice fails} -body {
    plan_ports twice
} -returnCodes error -match glob -result "*hv_inv_1 names a port twice*"
test char-ports-4 {the ports of the description plan one arc and the leakage} -body {
    set tasks [char::plan tt hv_inv_1 [dict create extracted [file join $cases char] out [makeDirectory ports_good]]]
    lmap task $tasks {dict get $task kind}
} -result {arc leakage}

# AREA
test char-area-1 {width times height to the last digit} -body {
    lmap {a b} {3.36 5.04 0.1 0.1 0.485 5.045 2 3 0.48 5.040} {char::decimal_product $a $b}
} -result {16.9344 0.01 2.446825 6.0 2.4192}
test char-area-2 {a size in another notation fails} -body {
    char::decimal_product 3.36e0 5.04
} -returnCodes error -match glob -result "*'3.36e0' is no plain decimal*"
test char-area-3 {a LEF with no SIZE for the cell fails} -body {
    char::lef_area [write_file nosize.lef "MACRO hv_inv_1\n  CLASS CORE ;\nEND hv_inv_1\n"] hv_inv_1
} -returnCodes error -match glob -result "*gives no SIZE for hv_inv_1*"
test char-area-4 {the Liberty area is the LEF's} -body {
    set area [char::lef_area [write_file buf.lef "MACRO hv_buf_2\n  SIZE 3.36 BY 5.04 ;\nEND hv_buf_2\n"] hv_buf_2]
    regexp -inline {area : \S+;} [char::cell_text hv_fill_2 [dict create area $area info {physical fill}]]
} -result {{area : 16.9344;}}

# PHYSICAL CELLS AND INPUT PINS
test char-physical-1 {fill is dont_use, dont_touch and a filler; a tap is no filler} -body {
    set fill [char::cell_text hv_fill_1 [dict create area 2.4192 info {physical fill}]]
    set tap [char::cell_text hv_tap [dict create area 7.2576 info {physical tap}]]
    list [regexp {dont_use : true;\s+dont_touch : true;\s+is_filler_cell : true;} $fill] \
        [regexp {dont_use : true;\s+dont_touch : true;} $tap] [regexp {is_filler_cell} $tap]
} -result {1 1 0}
test char-input-1 {an input pin has the largest index slew as max_transition} -body {
    set tables [dict create cell_rise {{1}} cell_fall {{1}} rise_transition {{1}} fall_transition {{1}} \
        rise_power {{1}} fall_power {{1}} rise_capacitance 0.004 fall_capacitance 0.005]
    set entry [dict create area 7.2576 info {function {Y !A} drive 1} leakage {{when !A value 1.0} {when A value 2.0}} \
        arcs [list [dict create arc {input A sense negative_unate when ""} output Y tables $tables]]]
    regexp {pin \(A\) \{[^\}]*max_transition : 1.2;} [char::cell_text hv_inv_1 $entry]
} -result 1

# RUN OPTIONS
# char::main from a scratch folder, whose build/lib holds a Liberty that a
# refused run must leave alone
proc main_in_scratch {name args} {
    set dir [makeDirectory main_$name]
    file mkdir [file join $dir build lib]
    set lib [file join $dir build lib hv_ss_3p00V_125C.lib]
    set handle [open $lib w]
    puts -nonewline $handle "whole library"
    close $handle
    set here [pwd]
    cd $dir
    set status [catch {char::main $args} message]
    cd $here
    set handle [open $lib]
    set text [read $handle]
    close $handle
    list $status $message $text
}
test char-main-1 {a run of chosen cells on the default Liberty is refused and leaves it alone} -body {
    main_in_scratch subset ss --cells hv_inv_1
} -result {1 {char: a run of chosen cells must name its own --lib; build/lib/hv_ss_3p00V_125C.lib is the whole library's} {whole library}}
test char-main-2 {the default Liberty named outright is refused as well} -body {
    lrange [main_in_scratch named ss --cells hv_inv_1 --lib build/lib/hv_ss_3p00V_125C.lib --out elsewhere] 0 1
} -result {1 {char: a run of chosen cells must name its own --lib; build/lib/hv_ss_3p00V_125C.lib is the whole library's}}
test char-main-3 {a run of chosen cells into the default run folder is refused} -body {
    lrange [main_in_scratch out ss --cells hv_inv_1 --lib elsewhere.lib] 0 1
} -result {1 {char: a run of chosen cells must name its own --out; build/char/ss is the whole library's}}
test char-main-4 {a cell named twice is refused} -body {
    lrange [main_in_scratch twice tt --cells "hv_inv_1 hv_inv_1" --jobs 2 --lib x.lib --out x] 0 1
} -result {1 {char: cell hv_inv_1 is named twice}}
test char-main-5 {a Liberty named for the other corner is refused} -body {
    lrange [main_in_scratch corner tt --lib build/lib/hv_ss_3p00V_125C.lib] 0 2
} -result {1 {char: build/lib/hv_ss_3p00V_125C.lib is the ss Liberty's name, not the tt one's} {whole library}}

# STAND-IN RUNS
# The whole characteriser on a stand-in ngspice whose waveforms have known
# delays, slews, charges and capacitance.
set bin [makeDirectory standin_bin]
set handle [open [file join $bin ngspice] w]
puts $handle "#!/bin/sh\nexec tclsh [file join $cases ngspice_standin.tcl] \"\$@\""
close $handle
file attributes [file join $bin ngspice] -permissions 0755

proc standin {mode {cell hv_inv_1}} {
    global bin cases env
    set out [makeDirectory standin_$mode]
    set lib [file join $out hv_test.lib]
    set handle [open $lib w]
    puts $handle "stale"
    close $handle
    set saved $env(PATH)
    set env(PATH) "$bin:$env(PATH)"
    set env(STANDIN_MODE) $mode
    set status [catch {char::main [list tt --cells $cell --jobs 2 --extracted [file join $cases char] \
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
    set dir [file join [temporaryDirectory] standin_normal hv_inv_1 arc0]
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

# SHARED TRANSIENTS
proc with_cell {name description body} {
    set saved $char::cells
    dict set char::cells $name $description
    set status [catch {uplevel 1 $body} result options]
    set char::cells $saved
    return -options $options $result
}
set adder {function {S {A^B^CI} CO {(A&B)|(CI&(A|B))}} drive 1 stages 2}

test char-share-1 {an adder plans one transient an input and side state, S and CO together where both switch} -body {
    with_cell hv_fa_1 $adder {
        set tasks [char::plan tt hv_fa_1 [dict create extracted [file join $cases char_share] out [makeDirectory share_1]]]
    }
    set arcs [lmap task $tasks {expr {[dict get $task kind] eq "arc" ? $task : [continue]}}]
    set shapes [lmap task $arcs {join [lmap entry [dict get $task entries] {dict get $entry output}] +}]
    list [llength $arcs] [llength [lsearch -all $shapes S+CO]] [llength [lsearch -all $shapes S]] \
        [lsort -unique [lmap task $arcs {llength [dict get $task points]}]]
} -result {12 6 6 25}
test char-share-2 {a shared deck loads and writes every output it serves} -body {
    with_cell hv_fa_1 $adder {
        set tasks [char::plan tt hv_fa_1 [dict create extracted [file join $cases char_share] out [makeDirectory share_2]]]
    }
    foreach task $tasks {
        if {[dict get $task kind] eq "arc" && [dict get $task input] eq "A" && [dict get $task side] eq {B 0 CI 1}} {
            break
        }
    }
    set deck [dict get $task deck]
    list [dict get $task input] [regexp -all -line -inline {^CLOAD\S* .*$} $deck] [regexp -inline {wrdata \S+ [^\n]+} $deck]
} -result {A {{CLOAD_S pin_s 0 {load}} {CLOAD_CO pin_co 0 {load}}} {{wrdata point_0.dat v(pin_a) v(pin_s) v(pin_co) i(vdd) i(vin)}}}
test char-share-3 {the energy of a shared window is less the load of every rising output} -body {
    with_cell hv_two_1 {function {Y !A Z !A} drive 1 stages 1} {
        lassign [standin normal hv_two_1] status message exists lib
    }
    if {$status} {
        error $message
    }
    set result {}
    foreach pin {Y Z} {
        foreach {i j} {0 0 4 4} {
            lappend result [format %.4f [lib_value $lib hv_two_1 $pin internal_power rise_power $i $j]] \
                [format %.4f [lib_value $lib hv_two_1 $pin timing cell_fall $i $j]]
        }
    }
    set result
} -result {0.0660 0.1500 0.0660 0.1500 0.0660 0.1500 0.0660 0.1500}

# STEP RULE
test char-step-1 {a point's step is a tenth of its least expected edge in whole ps, never below 5 ps} -body {
    set inverter {function {Y !A} drive 1 stages 1}
    set buffer {function {X A} drive 2 stages 2}
    list [char::point_step 0.02 0.002 $inverter] [char::point_step 0.02 0.045 $inverter] \
        [char::point_step 0.02 0.1 $inverter] [char::point_step 1.2 0.002 $inverter] \
        [char::point_step 1.2 0.004 $buffer] [char::point_step 1.2 0.2 $buffer]
} -result {5 18 40 14 5 40}
test char-step-2 {every deck edge and stop time lies at least 0.25 ps off the whole-ps grid of the steps} -body {
    set off {}
    foreach slew $char::slews {
        foreach load $char::loads {
            set point [lindex [char::points [list $slew] [list $load] tt {drive 1 stages 1}] 0]
            set t1 [expr {1000.0 * [char::t1]}]
            set full [expr {1000.0 * [dict get $point full]}]
            set half [expr {1000.0 * [dict get $point half]}]
            foreach t [list $t1 [expr {$t1 + $full}] [expr {$t1 + $half}] [expr {$t1 + $half + $full}] \
                    [expr {1000.0 * [char::stop [dict get $point half]]}]] {
                lappend off [expr {abs($t - round($t)) >= 0.249}]
            }
        }
    }
    lsort -unique $off
} -result 1
test char-step-3 {each point's step reaches its transient} -body {
    set task [lindex [char::plan tt hv_inv_1 [dict create extracted [file join $cases char] out [makeDirectory step_3] step ""]] 0]
    lrange [regexp -all -inline -line {^tran .*$} [dict get $task deck]] 0 4
} -result {{tran 1p 2.50050e-9 0 5e-12} {tran 1p 2.90050e-9 0 5e-12} {tran 1p 4.10050e-9 0 7e-12} {tran 1p 6.80050e-9 0 18e-12} {tran 1p 12.30050e-9 0 40e-12}}
test char-step-4 {a fixed step reaches every transient} -body {
    set task [lindex [char::plan tt hv_inv_1 [dict create extracted [file join $cases char] out [makeDirectory step_4] step 1]] 0]
    lsort -unique [regexp -all -inline -line {0 \S+e-12$} [dict get $task deck]]
} -result {{0 1e-12}}

# GUARD
proc figures {rise fall {rise_slew 0.1} {fall_slew 0.1}} {
    dict create {Y 0} [dict create cell_rise $rise cell_fall $fall rise_transition $rise_slew fall_transition $fall_slew] \
        input {rise_capacitance 0.001 fall_capacitance 0.001}
}
test char-guard-1 {a delay 1 ps off passes where 1% is less, just past 1 ps fails} -body {
    list [lindex [char::guard_compare x [figures 0.05099 0.05] [figures 0.05 0.05]] 2] \
        [catch {char::guard_compare x [figures 0.05101 0.05] [figures 0.05 0.05]} message] $message
} -result {cell_rise 1 {char: guard: x: Y cell_rise 0.05101 ns at the point's step, 0.05000 ns at 1 ps, more than 1% and 1 ps apart}}
test char-guard-2 {a transition 1% off passes where 1 ps is less, just past 1% fails, either sense} -body {
    list [lindex [char::guard_compare x [figures 0.1 0.1 0.5 0.50499] [figures 0.1 0.1 0.5 0.5]] 2] \
        [catch {char::guard_compare x [figures 0.1 0.1 0.5 0.49499] [figures 0.1 0.1 0.5 0.5]} message] \
        [string match "*fall_transition 0.49499 ns*" $message]
} -result {fall_transition 1 1}
test char-guard-3 {the worst of two differences, in either order} -body {
    list [lindex [char::guard_compare x [figures 0.1005 0.1008] [figures 0.1 0.1]] 2] \
        [lindex [char::guard_compare x [figures 0.1008 0.1005] [figures 0.1 0.1]] 2]
} -result {cell_fall cell_rise}
test char-guard-4 {a guard run that times other outputs fails} -body {
    set other [dict create {Z 0} [dict get [figures 0.1 0.1] {Y 0}]]
    char::guard_compare x [figures 0.1 0.1] $other
} -returnCodes error -match glob -result "*the guard run times Z 0, the table run*"
test char-guard-5 {the candidate with the larger step against its transition is checked, in either order} -body {
    set small [dict create ratio 0.05 index 1]
    set large [dict create ratio 0.2 index 2]
    list [dict get [char::guard_pick [list $small $large]] index] [dict get [char::guard_pick [list $large $small]] index]
} -result {2 2}
test char-guard-6 {a point's ratio takes its least transition over outputs and edges, in either order} -body {
    set task [dict create cell x points [list [dict create step 10] [dict create step 10]]]
    set one [dict create {Y 0} {cell_rise 1 cell_fall 1 rise_transition 0.2 fall_transition 0.05} \
        {Z 1} {cell_rise 1 cell_fall 1 rise_transition 0.1 fall_transition 0.1} input {}]
    set two [dict create {Y 0} {cell_rise 1 cell_fall 1 rise_transition 0.1 fall_transition 0.1} \
        {Z 1} {cell_rise 1 cell_fall 1 rise_transition 0.05 fall_transition 0.2} input {}]
    lmap candidate [char::guard_candidates $task [list $one $two]] {format %.3f [dict get $candidate ratio]}
} -result {0.200 0.200}
test char-guard-7 {no candidate fails} -body {
    char::guard_pick {}
} -returnCodes error -match glob -result "*no point for the guard*"

# The whole characteriser with the guard run spoiled
proc guarded {mode} {
    global env
    set env(STANDIN_GUARD) $mode
    set result [standin normal]
    unset env(STANDIN_GUARD)
    return $result
}
test char-guard-run-1 {the guard reruns one point at 1 ps and records it} -body {
    lassign [guarded none] status message exists lib out
    set guard [file join $out hv_inv_1 guard deck.sp]
    list $status $exists [regexp -all -line {^tran 1p \S+ 0 1e-12$} [char::read_text $guard {}]] \
        [regexp -line {^hv_inv_1\s+A\s+-\s+0.02\s+0.1\s+40\s} [char::read_text [file join $out budget.txt] {}]]
} -result {0 1 1 1}
foreach {mode pattern} {
    missing "*no waveform file*guard/point_0.dat*"
    abort   "*guard: ngspice reports 'doAnalyses: TRAN:  Timestep too small*"
    garbled "*guard/point_0.dat line*'nan' is not a number*"
    exit    "*guard: ngspice failed*"
    slow    "*guard: hv_inv_1 A*cell_rise 0.15000 ns at the point's step, 0.15200 ns at 1 ps, more than 1% and 1 ps apart"
} {
    test char-guard-run-$mode "a guard run that is $mode fails and writes no Liberty" -body {
        lassign [guarded $mode] status message exists
        list $status [string match $pattern $message] $exists
    } -result {1 1 0}
}

# RUN LOG
# ngspice's words when an operating point falls back from gmin stepping
proc logged {name lines} {
    set dir [makeDirectory log_$name]
    set handle [open [file join $dir ngspice.log] w]
    puts $handle [join [concat $lines {{study: done}}] \n]
    close $handle
    list [catch {char::run_log $dir {{study: done}}} message] $message
}
set fallback {{Note: Starting dynamic gmin stepping} {Warning: Dynamic gmin stepping failed}
    {Note: Starting true gmin stepping} {Warning: True gmin stepping failed} {Note: Starting source stepping}}
test char-log-1 {a failed gmin stepping that source stepping completes passes} -body {
    lindex [logged source [concat $fallback {{Note: Source stepping completed}}]] 0
} -result 0
test char-log-2 {a failed dynamic gmin stepping that true gmin stepping completes passes} -body {
    lindex [logged true {{Note: Starting dynamic gmin stepping} {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping} {Note: True gmin stepping completed}}] 0
} -result 0
test char-log-3 {a failed gmin stepping with no later method completed fails, at the end of the log or at the next operating point} -body {
    list [logged end $fallback] [lindex [logged next [concat $fallback {{Note: Starting dynamic gmin stepping}
        {Note: Dynamic gmin stepping completed}}]] 0]
} -match glob -result {{1 {char: *log_end: ngspice reports 'Warning: True gmin stepping failed', and no later stepping completed}} 1}
test char-log-4 {a failed source stepping fails} -body {
    logged failed [concat $fallback {{Warning: source stepping failed}}]
} -match glob -result {1 {char: *log_failed: ngspice reports 'Warning: source stepping failed'}}

# 1 PS COMPARISON
proc timing_library {rise {slew 0.1} {when ""}} {
    set condition [expr {$when eq "" ? "" : "when : \"$when\";"}]
    char::liberty_parse "library (x) { cell (hv_inv_1) { pin (Y) { timing () { related_pin : \"A\"; $condition
        cell_rise (t) { values (\"$rise, 0.2\", \"0.3, 0.4\"); }
        cell_fall (t) { values (\"0.1, 0.2\", \"0.3, 0.4\"); }
        rise_transition (t) { values (\"$slew, 0.2\", \"0.3, 0.4\"); }
        fall_transition (t) { values (\"0.1, 0.2\", \"0.3, 0.4\"); } } } } }"
}
proc compared {rise {slew 0.1} {base_rise 0.1} {base_slew 0.1}} {
    set cells [char::compare_tables [char::timing_tables [timing_library $rise $slew]] \
        [char::timing_tables [timing_library $base_rise $base_slew]]]
    dict get $cells hv_inv_1
}
test char-compare-1 {1 ps off a 100 ps entry passes, just past it is outside} -body {
    list [dict get [compared 0.10099] outside] [dict get [compared 0.10101] outside] [dict get [compared 0.09899] outside]
} -result {0 1 1}
test char-compare-2 {1% off a 300 ps entry passes, just past it is outside} -body {
    list [dict get [compared 0.30299 0.1 0.3] outside] [dict get [compared 0.30301 0.1 0.3] outside] \
        [dict get [compared 0.3 0.29699 0.3 0.3] outside]
} -result {0 1 1}
test char-compare-3 {the worst delay and transition, in either order} -body {
    set first [compared 0.1008 0.1005]
    set second [compared 0.1005 0.1008]
    list [format %.2f [lindex [dict get $first delay] 1]] [format %.2f [lindex [dict get $first transition] 1]] \
        [format %.2f [lindex [dict get $second delay] 1]] [format %.2f [lindex [dict get $second transition] 1]] \
        [lindex [dict get $first delay] 3]
} -result {0.80 0.50 0.50 0.80 {Y from A cell_rise [0 0]}}
test char-compare-4 {a reference that lacks a timing group, a garbled value and a missing file fail} -body {
    set when [char::timing_tables [timing_library 0.1 0.1 B]]
    list [catch {char::compare_tables [char::timing_tables [timing_library 0.1]] $when} message] \
        [string match "*run lacks hv_inv_1 Y from A when B" $message] \
        [catch {char::timing_tables [timing_library 0.1x]} message] [string match "*'0.1x' is not a number*" $message] \
        [catch {char::compare_main [list [file join [temporaryDirectory] none.lib] none.lib]} message] \
        [string match "char: no Liberty *none.lib" $message]
} -result {1 1 1 1 1 1}

# LIBERTY READER AND SPECIFY
set liberty {library (x) {
  /* comment */
  cell (hv_inv_1) {
    area : 1.0;
    pin (A) {
      direction : input;
    }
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

test char-42 {a timing group with no related_pin fails} -body {
    char::specify_lines [char::liberty_parse [string map {{related_pin : "A";} {}} $liberty]] hv_inv_1 0 0
} -returnCodes error -match glob -result "*hv_inv_1 pin Y has a timing group with no related_pin*"
test char-43 {a related_pin that is no input of the cell fails} -body {
    char::specify_lines [char::liberty_parse [string map {{related_pin : "A";} {related_pin : "B";}} $liberty]] hv_inv_1 0 0
} -returnCodes error -match glob -result "*hv_inv_1 pin Y is timed from B, which is no input pin of the cell*"
test char-44 {a middle entry of zero or below is no delay, just above zero passes} -body {
    set result {}
    foreach value {-0.001 0.0 0.001} {
        set text [string map [list "0.4, 0.5, 0.6" "0.4, $value, 0.6"] $liberty]
        lappend result [catch {char::specify_lines [char::liberty_parse $text] hv_inv_1 1 1} message] $message
    }
    set result
} -result {1 {char: hv_inv_1 A to Y cell_rise: -0.001 is no delay} 1 {char: hv_inv_1 A to Y cell_rise: 0.0 is no delay} 0 {{(A => Y) = (0.001, 1.500);}}}
test char-45 {a path through a port that the hand model lacks fails} -body {
    set path [write_file noport.v "module hv_inv_1 (input B, output Y);\nendmodule\n"]
    char::verilog_text $path x.lib [char::liberty_parse $liberty] hv_inv_1 0 0
} -returnCodes error -match glob -result "*noport.v has no port A for the path '(A => Y) = (0.100, 1.100);'*"
test char-46 {the hand model's ports pass} -body {
    set path [write_file ports.v "// hv_inv_1: inverter.\nmodule hv_inv_1 (input A, output Y);\n  assign Y = ~A;\nendmodule\n"]
    regexp -inline {\(A => Y\)[^\n]*} [char::verilog_text $path x.lib [char::liberty_parse $liberty] hv_inv_1 0 0]
} -result {{(A => Y) = (0.100, 1.100);}}

# VERILOG CORNER
proc verilog_from {lib name} {
    global root
    set out [makeDirectory verilog_$name]
    set here [pwd]
    cd $root
    set status [catch {char::verilog_main [list $lib $out]} message]
    cd $here
    list $status $message [llength [glob -nocomplain -directory $out *.v]]
}
test char-verilog-1 {the Verilog is written from the tt Liberty} -body {
    lrange [verilog_from [file join $root build lib hv_tt_3p30V_25C.lib] tt] 0 0
} -result 0
test char-verilog-2 {the ss Liberty is refused and no model is written} -body {
    verilog_from [file join $root build lib hv_ss_3p00V_125C.lib] ss
} -result {1 {char: the Verilog takes its delays from the tt Liberty; the Liberty is library hv_ss_3p00V_125C, not hv_tt_3p30V_25C} 0}

# LIBRARY CHECK
# The written tt Liberty of this build, against the cell list
set built [file join $root build lib hv_tt_3p30V_25C.lib]
set library_cells [hv::library_cells [file join $root signoff hv.toml]]
proc check_text {text {corner tt}} {
    global library_cells
    char::check_library [char::liberty_parse $text] $corner $library_cells
}
proc built_text {} {
    global built
    set handle [open $built]
    set text [read $handle]
    close $handle
    return $text
}
test char-check-1 {the built Liberty holds the whole cell list} -body {
    check_text [built_text]
} -result {}
test char-check-2 {the other corner's Liberty fails} -body {
    check_text [built_text] ss
} -returnCodes error -result {char: the Liberty is library hv_tt_3p30V_25C, not hv_ss_3p00V_125C}
test char-check-3 {a library of the right name at another voltage fails} -body {
    check_text [string map {"nom_voltage : 3.3;" "nom_voltage : 3.0;"} [built_text]]
} -returnCodes error -result {char: hv_tt_3p30V_25C has nom_voltage '3.0', not 3.3}
test char-check-4 {a missing cell fails} -body {
    check_text [regsub {  cell \(hv_tap\) \{.*?\n  \}\n} [built_text] ""]
} -returnCodes error -result {char: hv_tt_3p30V_25C lacks cell hv_tap}
test char-check-5 {a cell that the list lacks fails} -body {
    check_text [string map {"cell (hv_tap)" "cell (hv_tap_2)"} [built_text]]
} -returnCodes error -result {char: hv_tt_3p30V_25C holds cell hv_tap_2, which the cell list lacks}
test char-check-6 {a cell written twice fails} -body {
    set text [built_text]
    regexp {  cell \(hv_tap\) \{.*?\n  \}\n} $text group
    check_text [string map [list $group $group$group] $text]
} -returnCodes error -result {char: hv_tt_3p30V_25C holds cell hv_tap twice}
test char-check-7 {a logic cell without its input pin fails} -body {
    check_text [regsub {    pin \(A\) \{.*?\n    \}\n} [built_text] ""]
} -returnCodes error -result {char: hv_tt_3p30V_25C: cell hv_inv_1 lacks pin A}
test char-check-8 {a garbled and a missing Liberty fail} -body {
    list [catch {check_text [string range [built_text] 0 end-3]} message] [string match "*expected '\}'*" $message] \
        [catch {char::read_liberty [file join [temporaryDirectory] nowhere.lib]} message] $message
} -match glob -result {1 1 1 {char: no Liberty */nowhere.lib}}

cleanupTests
