set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout hv.tcl]

# The library is drawn at the template height into build/ only. The template
# study writes drivers of its own, so any other HV_ variable is a leftover and
# is refused rather than ignored.
foreach variable [lsort [array names ::env HV_*]] {
    if {$variable ne "HV_CELL"} {
        puts stderr "hv: $variable is set; the library build takes only HV_CELL"
        exit 1
    }
}
if {![info exists ::env(HV_CELL)] || $::env(HV_CELL) eq ""} {
    puts stderr "hv: HV_CELL is not set"
    exit 1
}
set name $::env(HV_CELL)
hv::main $name [file join $root cells $name $name.tcl] [file join $root build]
