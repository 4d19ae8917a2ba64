set here [file dirname [file normalize [info script]]]
source [file join $here .. layout cells.tcl]
source [file join $here measure.tcl]

namespace eval char {}

# LIBERTY READER
# Groups come back as {group NAME ARGS ITEMS}, simple attributes as
# {simple NAME VALUE} and complex ones as {complex NAME ARGS}.
proc char::liberty_tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
        } elseif {$c in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $c]
            incr i
        } elseif {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "char: Liberty has an unclosed string"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]]]
            set i [expr {$end + 1}]
        } else {
            if {![regexp -start $i -indices {\A[^\s()\{\}:;,"]+} $text range]} {
                error "char: Liberty: unreadable text at offset $i"
            }
            lappend tokens [list word [string range $text {*}$range]]
            set i [expr {[lindex $range 1] + 1}]
        }
    }
    return $tokens
}

proc char::liberty_parse {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set items [liberty_items $tokens position]
    if {$position != [llength $tokens]} {
        error "char: Liberty has a '\}' with no group open"
    }
    if {[llength $items] != 1 || [lindex $items 0 0] ne "group" || [lindex $items 0 1] ne "library"} {
        error "char: Liberty holds no single library group"
    }
    return [lindex $items 0]
}

proc char::liberty_items {tokens positionName} {
    upvar $positionName position
    set items {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\}"} {
            return $items
        }
        if {$kind ni {word string}} {
            error "char: Liberty: '$value' where a name should stand"
        }
        set name $value
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ni {word string}} {
                error "char: Liberty: attribute $name has no value"
            }
            incr position
            expect $tokens position ";" "after attribute $name"
            lappend items [list simple $name $value]
            continue
        }
        expect $tokens position "(" "after $name"
        set arguments {}
        while {1} {
            if {$position >= $count} {
                error "char: Liberty ends inside the arguments of $name"
            }
            lassign [lindex $tokens $position] kind value
            incr position
            if {$kind eq "punct" && $value eq ")"} {
                break
            }
            if {$kind eq "punct" && $value eq ","} {
                continue
            }
            if {$kind eq "punct"} {
                error "char: Liberty: '$value' among the arguments of $name"
            }
            lappend arguments $value
        }
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\{"} {
            incr position
            set body [liberty_items $tokens position]
            expect $tokens position "\}" "to close group $name"
            lappend items [list group $name $arguments $body]
        } else {
            expect $tokens position ";" "after $name"
            lappend items [list complex $name $arguments]
        }
    }
    return $items
}

proc char::expect {tokens positionName punct what} {
    upvar $positionName position
    lassign [lindex $tokens $position] kind value
    if {$kind ne "punct" || $value ne $punct} {
        error "char: Liberty: expected '$punct' $what"
    }
    incr position
}

proc char::groups {items name} {
    return [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items group] $name]
}

proc char::attribute {items name} {
    foreach item $items {
        if {[lindex $item 0] eq "simple" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    return ""
}

# A cell's table group, as cell, pin, group (timing or internal_power) and
# table name; the first such group of the pin
proc char::find_table {library cell pin group table} {
    set cellgroup [lsearch -inline -index 2 [groups [lindex $library 3] cell] [list $cell]]
    set pingroup [lsearch -inline -index 2 [groups [lindex $cellgroup 3] pin] [list $pin]]
    set inner [lindex [groups [lindex $pingroup 3] $group] 0]
    set found [lindex [groups [lindex $inner 3] $table] 0]
    if {$found eq ""} {
        error "char: no $table under $cell pin $pin $group"
    }
    return $found
}

proc char::read_liberty {path} {
    if {![file readable $path]} {
        error "char: no Liberty $path"
    }
    set handle [open $path]
    set library [liberty_parse [read $handle]]
    close $handle
    return $library
}

# Entry of a values table at row i and column j
proc char::table_entry {group i j what} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq "values"} {
            set rows [lindex $item 2]
            set row [split [lindex $rows $i] ,]
            if {$i >= [llength $rows] || $j >= [llength $row]} {
                error "char: $what has no entry at row $i, column $j"
            }
            set value [string trim [lindex $row $j]]
            if {![is_number $value]} {
                error "char: $what: '$value' is not a number"
            }
            return $value
        }
    }
    error "char: $what has no values"
}

# SPECIFY
# Delays of every arc of a cell at one table entry, as Verilog path lines.
proc char::specify_lines {library cell row column} {
    set found [groups [lindex $library 3] cell]
    set group [lsearch -inline -index 2 $found [list $cell]]
    if {$group eq ""} {
        error "char: the Liberty has no cell $cell"
    }
    set lines {}
    foreach pin [groups [lindex $group 3] pin] {
        set output [lindex $pin 2 0]
        foreach timing [groups [lindex $pin 3] timing] {
            set items [lindex $timing 3]
            set input [attribute $items related_pin]
            set when [attribute $items when]
            set delays {}
            foreach key {cell_rise cell_fall} {
                set table [groups $items $key]
                if {[llength $table] != 1} {
                    error "char: $cell $input to $output has [llength $table] $key tables"
                }
                lappend delays [format %.3f [table_entry [lindex $table 0] $row $column "$cell $input to $output $key"]]
            }
            set path "($input => $output) = ([join $delays {, }]);"
            if {$when ne ""} {
                set path "if ([string map {! ~ & " && " | " || "} $when]) $path"
            }
            lappend lines $path
        }
    }
    return $lines
}

# The hand-written model with a specify block before its endmodule
proc char::verilog_text {source lib library cell row column} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {[regexp {specify} $text]} {
        error "char: $source holds its own specify block"
    }
    set at [string last "endmodule" $text]
    if {$at < 0 || ![regexp "module\\s+$cell\\M" $text]} {
        error "char: $source holds no module $cell"
    }
    set lines [specify_lines $library $cell $row $column]
    set result "// Written by char/verilog.tcl from $source and $lib; do not edit.\n`timescale 1ns/1ps\n"
    append result [string range $text 0 [expr {$at - 1}]]
    if {[llength $lines]} {
        append result "  specify\n"
        foreach line $lines {
            append result "    $line\n"
        }
        append result "  endspecify\n"
    }
    append result [string range $text $at end]
    return $result
}

# MAIN
# The delays are the tables' middle entries (third slew, third load).
proc char::verilog_main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh char/verilog.tcl LIB OUT_DIR"
    }
    lassign $argv lib out
    set root [file normalize [file join [file dirname [info script]] ..]]
    set library [read_liberty $lib]

    file mkdir $out
    foreach cell [hv::library_cells [file join $root signoff hv.toml]] {
        set path [file join $out $cell.v]
        file delete $path
        set text [verilog_text cells/$cell/$cell.v $lib $library $cell 2 2]
        set handle [open $path.part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $path.part $path
    }
    puts "char: wrote the Verilog models under $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::verilog_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
