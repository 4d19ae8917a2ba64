set here [file dirname [file normalize [info script]]]
foreach file {measure library liberty} {
    source [file join $here $file.tcl]
}

namespace eval char {}

# TABLES
# Every delay and transition table of a library, by cell, output, related
# pin, when and table name; each a list of rows of numbers.
proc char::timing_tables {library} {
    set result [dict create]
    foreach cell [groups [lindex $library 3] cell] {
        set name [lindex $cell 2 0]
        foreach pin [groups [lindex $cell 3] pin] {
            set output [lindex $pin 2 0]
            foreach timing [groups [lindex $pin 3] timing] {
                set items [lindex $timing 3]
                set key [list $name $output [attribute $items related_pin] [attribute $items when]]
                foreach table {cell_rise cell_fall rise_transition fall_transition} {
                    set found [groups $items $table]
                    if {[llength $found] != 1} {
                        error "char: [key_text $key] has [llength $found] $table tables"
                    }
                    if {[dict exists $result $key $table]} {
                        error "char: [key_text $key] is timed twice"
                    }
                    dict set result $key $table [table_values [lindex $found 0] "[key_text $key] $table"]
                }
            }
        }
    }
    return $result
}

# cell, output, related pin and when, or output, related pin and when
proc char::key_text {key} {
    set when [lindex $key end]
    set text "[join [lrange $key 0 end-2]] from [lindex $key end-1]"
    return [expr {$when eq "" ? $text : "$text when $when"}]
}

# COMPARISON
# Each entry of TABLES against REFERENCE: within the larger of 1% of the
# reference and 1 ps. By cell: entries, the worst delay and transition as
# {ratio difference_ps percent where}, and the entries outside the bound.
proc char::compare_tables {tables reference} {
    set cells [dict create]
    foreach key [lsort -unique [concat [dict keys $tables] [dict keys $reference]]] {
        foreach {have side} [list $tables "the table run" $reference "the reference run"] {
            if {![dict exists $have $key]} {
                error "char: $side lacks [key_text $key]"
            }
        }
        set cell [lindex $key 0]
        if {![dict exists $cells $cell]} {
            dict set cells $cell [dict create entries 0 delay {} transition {} outside 0]
        }
        dict for {table rows} [dict get $tables $key] {
            set against [dict get $reference $key $table]
            if {[llength $rows] != [llength $against] ||
                    [lsort -unique [lmap row $rows other $against {expr {[llength $row] == [llength $other]}}]] ne 1} {
                error "char: [key_text $key] $table differs in shape from the reference"
            }
            set kind [expr {[string match cell_* $table] ? "delay" : "transition"}]
            set i 0
            foreach row $rows other $against {
                set j 0
                foreach value $row base $other {
                    set difference [expr {abs($value - $base)}]
                    set bound [agreement_bound $base]
                    set ratio [expr {$difference / $bound}]
                    dict set cells $cell entries [expr {[dict get $cells $cell entries] + 1}]
                    if {$ratio > 1.0} {
                        dict set cells $cell outside [expr {[dict get $cells $cell outside] + 1}]
                    }
                    set worst [dict get $cells $cell $kind]
                    if {![llength $worst] || $ratio > [lindex $worst 0]} {
                        set percent [expr {$base == 0 ? 0.0 : 100.0 * $difference / abs($base)}]
                        set where "[key_text [lrange $key 1 end]] $table \[$i $j\]"
                        dict set cells $cell $kind [list $ratio [expr {1000.0 * $difference}] $percent $where]
                    }
                    incr j
                }
                incr i
            }
        }
    }
    return $cells
}

proc char::compare_text {lib reference cells} {
    set text "# $lib against $reference: each delay and transition within 1% or 1 ps\n"
    append text [format "%-16s %7s %9s %8s %9s %8s %8s  %s\n" cell entries delay_ps delay_% slew_ps slew_% outside \
        "worst delay; worst transition"]
    dict for {cell row} $cells {
        lassign [dict get $row delay] -> delay_ps delay_percent delay_where
        lassign [dict get $row transition] -> slew_ps slew_percent slew_where
        append text [format "%-16s %7d %9.3f %8.3f %9.3f %8.3f %8d  %s; %s\n" $cell [dict get $row entries] \
            $delay_ps $delay_percent $slew_ps $slew_percent [dict get $row outside] $delay_where $slew_where]
    }
    return $text
}

# MAIN
proc char::compare_main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh char/compare.tcl LIB REFERENCE_LIB"
    }
    lassign $argv lib reference
    set cells [compare_tables [timing_tables [read_liberty $lib]] [timing_tables [read_liberty $reference]]]
    if {![dict size $cells]} {
        error "char: $lib holds no timing table"
    }
    puts -nonewline [compare_text $lib $reference $cells]
    set outside 0
    dict for {cell row} $cells {
        incr outside [dict get $row outside]
    }
    if {$outside} {
        error "char: $outside entries of $lib lie outside 1% and 1 ps of $reference"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::compare_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
