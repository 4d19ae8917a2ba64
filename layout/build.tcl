set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout hv.tcl]

if {![info exists ::env(HV_CELL)]} {
    puts stderr "hv: HV_CELL is not set"
    exit 1
}
set name $::env(HV_CELL)
set build [expr {[info exists ::env(HV_BUILD)] ? $::env(HV_BUILD) : [file join $root build]}]
set source [expr {[info exists ::env(HV_SOURCE)] ? $::env(HV_SOURCE) : [file join $root cells $name $name.tcl]}]

if {[catch {
    if {[info exists ::env(HV_HEIGHT)]} {
        hv::set_height $::env(HV_HEIGHT) [expr {[info exists ::env(HV_DIGIBND)] ? $::env(HV_DIGIBND) : 0}]
    }
    source $source
    hv::finish $build
} message]} {
    puts stderr "hv: $name: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
