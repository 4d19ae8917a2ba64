package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests helpers.tcl]

# the one apt-get install line of a text, up to the next &&
proc install_line {text what} {
    set found {}
    foreach line [split $text \n] {
        set start [string first "apt-get update" $line]
        set install [string first "apt-get install" $line]
        if {$start < 0 || $install < 0} {
            continue
        }
        set end [string first " && " $line $install]
        lappend found [string trim [string range $line $start [expr {$end < 0 ? "end" : $end - 1}]]]
    }
    if {[llength $found] != 1} {
        error "$what holds [llength $found] install lines"
    }
    return [lindex $found 0]
}

test readme-1 {the README's set-up installs with the line of .ci/run and then builds} -body {
    set readme [read_file [file join $root README.md]]
    set ci [install_line [read_file [file join $root .ci run]] .ci/run]
    list [expr {[install_line $readme README.md] eq $ci}] \
        [regexp -line "^    [string map {. \\. && \\&\\&} $ci] && make views\$" $readme] \
        [regexp -line {^    make check$} $readme]
} -result {1 1 1}
test readme-2 {a text with no install line, or two, fails} -body {
    list [catch {install_line "make check\n" x} message] $message \
        [catch {install_line "apt-get update && apt-get install -y tcl\napt-get update && apt-get install -y make\n" x} message] $message
} -result {1 {x holds 0 install lines} 1 {x holds 2 install lines}}
test readme-3 {an install line that differs by one package is caught} -body {
    set ci [install_line [read_file [file join $root .ci run]] .ci/run]
    expr {[install_line [string map {" patch" ""} $ci] x] eq $ci}
} -result 0

cleanupTests
