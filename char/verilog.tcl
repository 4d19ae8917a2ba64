set here [file dirname [file normalize [info script]]]
source [file join $here .. layout cells.tcl]
foreach file {measure library liberty} {
    source [file join $here $file.tcl]
}

namespace eval char {}

# SPECIFY
proc char::specify_lines {library cell row column} {
    set found [groups [lindex $library 3] cell]
    set group [lsearch -inline -index 2 $found [list $cell]]
    if {$group eq ""} {
        error "char: the Liberty has no cell $cell"
    }
    set pins [groups [lindex $group 3] pin]
    set inputs {}
    foreach pin $pins {
        if {[attribute [lindex $pin 3] direction] eq "input"} {
            lappend inputs [lindex $pin 2 0]
        }
    }
    set lines {}
    foreach pin $pins {
        set output [lindex $pin 2 0]
        foreach timing [groups [lindex $pin 3] timing] {
            set items [lindex $timing 3]
            set input [attribute $items related_pin]
            if {$input eq ""} {
                error "char: $cell pin $output has a timing group with no related_pin"
            }
            if {$input ni $inputs} {
                error "char: $cell pin $output is timed from $input, which is no input pin of the cell"
            }
            set when [attribute $items when]
            set delays {}
            foreach key {cell_rise cell_fall} {
                set table [groups $items $key]
                if {[llength $table] != 1} {
                    error "char: $cell $input to $output has [llength $table] $key tables"
                }
                set delay [table_entry [lindex $table 0] $row $column "$cell $input to $output $key"]
                if {$delay <= 0} {
                    error "char: $cell $input to $output $key: $delay is no delay"
                }
                lappend delays [format %.3f $delay]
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

# hand model with specify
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
    set header ""
    regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)" $text -> header
    set ports [lsearch -all -inline -not -regexp [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $header] \
        {^(input|output|inout|wire|reg|logic)$}]
    set lines [specify_lines $library $cell $row $column]
    foreach line $lines {
        regexp {\((\S+) => (\S+)\)} $line -> input output
        foreach pin [list $input $output] {
            if {$pin ni $ports} {
                error "char: $source has no port $pin for the path '$line'"
            }
        }
    }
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
proc char::verilog_main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh char/verilog.tcl LIB OUT_DIR"
    }
    variable root
    lassign $argv lib out
    set library [read_liberty $lib]
    set cells [hv::library_cells [file join $root signoff hv.toml]]
    if {[catch {check_library $library tt $cells} message]} {
        error "char: the Verilog takes its delays from the tt Liberty; [regsub {^char: } $message {}]"
    }

    file mkdir $out
    foreach cell $cells {
        set path [file join $out $cell.v]
        file delete $path
        set text [verilog_text cells/$cell/$cell.v $lib $library $cell 2 2]  ;# middle entry, third slew and load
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
