set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here measure.tcl]

namespace eval study {
    variable sequence [file join $root tests cases study sequence.txt]
}

# RUN
# options: corner, vdd, temp, header, extracted, folder, and any bench
# setting (period, ramp, max_step) for this run only
proc study::prepare_run {topology vectors options} {
    set plan [plan $topology $vectors [settings $options]]
    set extracted [dict get $options extracted]
    set netlists {}
    foreach role {driver load} {
        lappend netlists [file normalize [file join $extracted [dict get $plan settings $role].spice]]
    }
    lappend netlists [file normalize [dict get $topology netlist]]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            fail "no netlist $netlist; run signoff extract signoff/hv.toml first"
        }
    }
    set deck [deck $plan [dict merge $options [dict create netlists $netlists]]]
    char::prepare [file normalize [dict get $options folder]] $deck
    return $plan
}

proc study::collect {folder plan vdd result} {
    lassign $result status cpu
    if {$status} {
        fail "$folder: ngspice failed; see its ngspice.log"
    }
    set log [read_log $folder $plan]
    set wave [read_outputs $folder $plan]
    set figures [figures $plan $log $wave $vdd]
    dict set figures cpu $cpu
    dict set figures plan $plan
    dict set figures max_step [dict get $plan settings max_step]
    return $figures
}

# runs: a list of {topology vectors options}; figures in the same order
proc study::run_all {runs jobs} {
    set folders {}
    set plans {}
    foreach run $runs {
        lassign $run topology vectors options
        lappend plans [prepare_run $topology $vectors $options]
        lappend folders [file normalize [dict get $options folder]]
    }
    set results [char::run_all $folders $jobs]
    set figures {}
    foreach run $runs folder $folders plan $plans {
        lappend figures [collect $folder $plan [dict get [lindex $run 2] vdd] [dict get $results $folder]]
    }
    return $figures
}

proc study::run {topology vectors options} {
    return [lindex [run_all [list [list $topology $vectors $options]] 1] 0]
}

# AREA
proc study::transistors {path} {
    set text [char::read_text $path "study: no schematic $path"]
    return [regexp -all -line {^\s*X\S*\s.*\msg13_hv_[np]mos\M} $text]
}

proc study::area {cell} {
    variable root
    lassign [char::lef_size [file join $root lef $cell.lef] $cell] width height
    return [dict create area [char::decimal_product $width $height] width $width height $height \
        transistors [transistors [file join $root cells $cell $cell.spice]]]
}

# CSV
# one figure a row; index is the period or transition
proc study::csv_rows {figures} {
    set rows [list {figure index from to output value unit}]
    foreach row [dict get $figures levels] {
        lappend rows [list level [dict get $row period] "" [dict get $row vector] [dict get $row output] \
            [format %.4f [dict get $row level]] V]
    }
    dict for {vector outputs} [dict get $figures ops] {
        dict for {output value} $outputs {
            lappend rows [list operating_point "" "" $vector $output [format %.4f $value] V]
        }
    }
    foreach row [dict get $figures delays] {
        lappend rows [list delay [dict get $row index] [dict get $row from] [dict get $row to] \
            [dict get $row output] [format %.2f [expr {1e12 * [dict get $row delay]}]] ps]
    }
    foreach row [dict get $figures misses] {
        lappend rows [list miss [dict get $row index] [dict get $row from] [dict get $row to] "" \
            [join [dict get $row reasons] "; "] ""]
    }
    foreach row [dict get $figures energies] {
        foreach name {energy load_energy creep} {
            lappend rows [list $name [dict get $row index] [dict get $row from] [dict get $row to] "" \
                [format %.3f [expr {1e15 * [dict get $row $name]}]] fJ]
        }
    }
    foreach row [dict get $figures statics] {
        lappend rows [list static_power [dict get $row period] "" [dict get $row vector] "" \
            [format %.5g [expr {1e6 * [dict get $row power]}]] uW]
    }
    foreach output [dict keys [dict get $figures high]] {
        set row [dict get $figures high $output]
        lappend rows [list high_level [dict get $row period] "" [dict get $row vector] $output \
            [format %.4f [dict get $row level]] V]
    }
    foreach output [dict keys [dict get $figures low]] {
        set row [dict get $figures low $output]
        lappend rows [list low_level [dict get $row period] "" [dict get $row vector] $output \
            [format %.4f [dict get $row level]] V]
    }
    set worst [dict get $figures worst]
    if {$worst ne ""} {
        lappend rows [list worst_delay [dict get $worst index] [dict get $worst from] [dict get $worst to] \
            [dict get $worst output] [format %.2f [expr {1e12 * [dict get $worst delay]}]] ps]
    }
    lappend rows [list misses "" "" "" "" [llength [dict get $figures misses]] ""]
    foreach {name key scale unit} {
        switching_energy switching 1e15 fJ  load_energy_mean load_energy 1e15 fJ  creep_mean creep 1e15 fJ
        creep_max creep_max 1e15 fJ  static_power_mean static 1e6 uW  rate rate 1e-6 MHz
        average_power average 1e6 uW  power_delay_product pdp 1e15 fJ
    } {
        if {[dict exists $figures $key]} {
            lappend rows [list $name "" "" "" "" [format %.5g [expr {$scale * [dict get $figures $key]}]] $unit]
        }
    }
    foreach {name key unit} {area area um2 width width um height height um transistors transistors ""
            max_step max_step "" cpu cpu s} {
        if {[dict exists $figures $key]} {
            lappend rows [list $name "" "" "" "" [dict get $figures $key] $unit]
        }
    }
    return $rows
}

proc study::write_csv {path figures} {
    set handle [open $path w]
    foreach row [csv_rows $figures] {
        set fields {}
        foreach field $row {
            if {[regexp {[,"]} $field]} {
                set field "\"[string map {\" \"\"} $field]\""
            }
            lappend fields $field
        }
        puts $handle [join $fields ,]
    }
    close $handle
}

# SIGNOFF FIGURES
# levels in percent of VDD, so that one bound holds at every corner
proc study::signoff_lines {figures vdd} {
    set lines {}
    lappend lines "misses = [llength [dict get $figures misses]]"
    set highs [lmap row [dict values [dict get $figures high]] {dict get $row level}]
    set lows [lmap row [dict values [dict get $figures low]] {dict get $row level}]
    lappend lines "high_pct = [format %.3f [expr {100.0 * [tcl::mathfunc::min {*}$highs] / $vdd}]]"
    lappend lines "low_pct = [format %.3f [expr {100.0 * [tcl::mathfunc::max {*}$lows] / $vdd}]]"
    set worst [dict get $figures worst]
    if {$worst ne ""} {
        lappend lines "delay_ps = [format %.2f [expr {1e12 * [dict get $worst delay]}]]"
        lappend lines "pdp_fj = [format %.4g [expr {1e15 * [dict get $figures pdp]}]]"
    }
    lappend lines "energy_fj = [format %.4g [expr {1e15 * [dict get $figures switching]}]]"
    lappend lines "load_energy_fj = [format %.4g [expr {1e15 * [dict get $figures load_energy]}]]"
    lappend lines "static_uw = [format %.4g [expr {1e6 * [dict get $figures static]}]]"
    lappend lines "power_uw = [format %.4g [expr {1e6 * [dict get $figures average]}]]"
    return $lines
}

# MAIN
proc study::usage {} {
    fail "usage: tclsh study/run.tcl CELL CORNER \[--out DIR\] \[--period NS\] \[--ramp NS\] \[--max-step STEP\] \[--sequence FILE\]
       tclsh study/run.tcl CELL --signoff"
}

proc study::main {arguments} {
    variable root
    variable sequence
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        usage
    }
    set options [dict create extracted [file join $root build extracted]]
    set out [file join $root build study]
    set file $sequence
    set mode study
    set corner ""
    set rest [lrange $arguments 1 end]
    if {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} {
        set corner [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        switch -- $flag {
            --signoff {set mode signoff}
            --out - --period - --ramp - --max-step - --sequence {
                if {![llength $rest]} {
                    usage
                }
                set rest [lassign $rest value]
                switch -- $flag {
                    --out {set out $value}
                    --sequence {set file $value}
                    --max-step {dict set options max_step $value}
                    default {dict set options [string range $flag 2 end] $value}
                }
            }
            default {usage}
        }
    }

    set vectors [read_sequence $file 3]
    check_full $vectors 3
    set topology [library_topology $cell [dict get $options extracted]]
    if {$mode eq "signoff"} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                fail "--signoff needs $name from signoff"
            }
        }
        dict set topology netlist $::env(SIGNOFF_NETLIST)
        set options [dict merge $options [dict create corner $::env(SIGNOFF_CORNER) \
            vdd $::env(SIGNOFF_VDD) header $::env(SIGNOFF_HEADER) \
            folder [file join $::env(SIGNOFF_DIR) study]]]
        set figures [run $topology $vectors $options]
        foreach line [signoff_lines $figures $::env(SIGNOFF_VDD)] {
            puts $line
        }
        return
    }

    if {$corner eq ""} {
        usage
    }
    set info [char::corner_info $corner]
    set options [dict merge $options [dict create corner $corner vdd [dict get $info vdd] \
        temp [dict get $info temp] header "" folder [file join $out run ${cell}_$corner]]]
    file mkdir $out
    set csv [file join $out ${cell}_$corner.csv]
    file delete $csv
    set figures [run $topology $vectors $options]
    set figures [dict merge $figures [area $cell]]
    write_csv $csv $figures
    puts "study: $cell $corner: [llength [dict get $figures misses]] misses, cpu [dict get $figures cpu] s, $csv"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
