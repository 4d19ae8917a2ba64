set here [file dirname [file normalize [info script]]]
foreach file {measure library liberty} {
    source [file join $here $file.tcl]
}
source [file join $here .. layout cells.tcl]

proc char::check_main {argv} {
    variable root
    if {[llength $argv] != 2} {
        error "usage: tclsh char/check_lib.tcl CORNER LIB"
    }
    lassign $argv corner lib
    set cells [hv::library_cells [file join $root signoff hv.toml]]
    check_library [read_liberty $lib] $corner $cells
    puts "char: $lib holds the $corner library of [llength $cells] cells"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::check_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
