package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout cells.tcl]

proc config {text} {
    set path [makeFile $text config.toml]
    return $path
}

test cells-1 {the library's list} -body {
    llength [hv::library_cells [file join $root signoff hv.toml]]
} -match regexp -result {^[1-9][0-9]*$}
test cells-2 {a list over several lines, after another table's cells} -body {
    hv::library_cells [config "\[other\]\ncells = \[\"x\"\]\n\[library\]\ncells = \[\n  \"hv_a\", # first\n  \"hv_b\",\n\]\n"]
} -result {hv_a hv_b}
test cells-3 {a missing file fails} -body {
    hv::library_cells [file join $root signoff none.toml]
} -returnCodes error -match glob -result "*can't read*"
test cells-4 {no cells in the library table fails} -body {
    hv::library_cells [config "\[library\]\ntap = \"hv_tap\"\n\[other\]\ncells = \[\"x\"\]\n"]
} -returnCodes error -match glob -result "*no cells in its \\\[library\\\] table*"
test cells-5 {a garbled name fails} -body {
    hv::library_cells [config "\[library\]\ncells = \[\"hv_a\", hv_b\]\n"]
} -returnCodes error -match glob -result "*garbled cell name hv_b*"
test cells-6 {an unclosed list fails} -body {
    hv::library_cells [config "\[library\]\ncells = \[\"hv_a\",\n"]
} -returnCodes error -match glob -result "*not a closed array*"
test cells-7 {a cell listed twice fails} -body {
    hv::library_cells [config "\[library\]\ncells = \[\"hv_a\", \"hv_a\"\]\n"]
} -returnCodes error -match glob -result "*hv_a is listed twice*"
test cells-8 {an empty list fails} -body {
    hv::library_cells [config "\[library\]\ncells = \[\]\n"]
} -returnCodes error -match glob -result "*the cell list is empty*"
test cells-9 {the command line prints the list and fails on a garbled file} -body {
    set good [exec -ignorestderr tclsh [file join $root layout cells.tcl] [file join $root signoff hv.toml]]
    set bad [catch {exec tclsh [file join $root layout cells.tcl] [config "\[library\]\n"] 2>@1}]
    list [expr {$good eq [join [hv::library_cells [file join $root signoff hv.toml]]]}] $bad
} -result {1 1}

cleanupTests
