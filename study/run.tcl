set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
source [file join $here measure.tcl]
source [file join $here mismatch.tcl]

namespace eval study {
    variable sequence [file join $root tests cases study sequence.txt]
    variable folders [dict create extracted [file join $root build extracted] \
        gds [file join $root build gds] oneoff [file join $root build study oneoff]]
}

# RUN
# options: corner, vdd, temp, header, extracted, gds, folder, and any bench
# setting (period, ramp, max_step) for this run only
proc study::prepare_run {topology vectors options} {
    set plan [plan $topology $vectors [settings $options]]
    set extracted [file normalize [dict get $options extracted]]
    set netlists {}
    foreach role {driver load} {
        lappend netlists [file join $extracted [dict get $plan settings $role].spice]
    }
    lappend netlists [file normalize [dict get $topology netlist]]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            fail "no netlist $netlist; run signoff extract signoff/hv.toml first"
        }
        if {[file dirname $netlist] eq $extracted} {
            check_fresh $netlist [file join [dict get $options gds] [file rootname [file tail $netlist]].gds]
        }
    }
    set deck [deck $plan [dict merge $options [dict create netlists $netlists]]]
    char::prepare [file normalize [dict get $options folder]] $deck
    return $plan
}

# An extracted netlist older than its cell's GDS is stale.
proc study::check_fresh {netlist gds} {
    if {![file exists $gds]} {
        fail "no GDS $gds beside the extracted $netlist"
    }
    if {[file mtime $netlist] < [file mtime $gds]} {
        fail "$netlist is older than $gds; run signoff extract signoff/hv.toml again (make extract)"
    }
}

proc study::collect {folder plan vdd result} {
    lassign $result status cpu
    if {$status} {
        fail "$folder: ngspice failed; see its ngspice.log"
    }
    set log [read_log $folder $plan]
    set wave [read_outputs $folder $plan]
    set figures [figures $plan $log $wave $vdd]
    if {$cpu ne ""} {
        set cpu [format %.2f $cpu]
    }
    dict set figures cpu $cpu
    dict set figures plan $plan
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
# One figure a row; index is the period or transition. The run's settings
# and the function's value at each vector come first.
proc study::csv_rows {figures} {
    set rows [list {figure index from to output value unit}]
    set plan [dict get $figures plan]
    set run [dict get $figures run]
    foreach {name value unit} [list cell [dict get $plan cell] "" corner [dict get $run corner] "" \
            vdd [dict get $run vdd] V temp [dict get $run temp] C period [dict get $plan period] ns \
            window [dict get $plan window] ns ramp [dict get $plan ramp] ns \
            max_step [dict get $plan settings max_step] "" sequence [dict get $run sequence] "" \
            folder [dict get $run folder] ""] {
        lappend rows [list $name "" "" "" "" $value $unit]
    }
    dict for {vector outputs} [dict get $plan values] {
        dict for {output value} $outputs {
            lappend rows [list expected "" "" $vector $output $value ""]
        }
    }
    foreach row [dict get $figures levels] {
        lappend rows [list level [dict get $row period] "" [dict get $row vector] [dict get $row output] \
            [format %.4f [dict get $row level]] V]
    }
    dict for {vector outputs} [dict get $figures ops] {
        dict for {output value} $outputs {
            lappend rows [list operating_point "" "" $vector $output [format %.4f $value] V]
        }
    }
    foreach key {threshold margins nodes} {
        if {![dict exists $figures $key]} {
            dict set figures $key {}
        }
    }
    if {[dict get $figures threshold] ne ""} {
        lappend rows [list threshold "" "" "" "" [format %.4f [dict get $figures threshold]] V]
    }
    dict for {vector row} [dict get $figures margins] {
        lappend rows [list margin [dict get $row period] "" $vector [dict get $row output] \
            [format %.3f [dict get $row margin]] "% of VDD"]
    }
    foreach row [dict get $figures nodes] {
        lappend rows [list node [dict get $row period] "" [dict get $row vector] [dict get $row node] \
            [format %.4f [dict get $row level]] V]
    }
    foreach row [dict get $figures delays] {
        lappend rows [list delay [dict get $row index] [dict get $row from] [dict get $row to] \
            [dict get $row output] [format %.2f [expr {1e12 * [dict get $row delay]}]] ps]
    }
    foreach row [dict get $figures settles] {
        set settle [dict get $row settle]
        lappend rows [list settle [dict get $row index] [dict get $row from] [dict get $row to] \
            [dict get $row output] [expr {$settle eq "" ? "never" : [format %.1f [expr {1e12 * $settle}]]}] ps]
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
            cpu cpu s} {
        if {[dict exists $figures $key]} {
            lappend rows [list $name "" "" "" "" [dict get $figures $key] $unit]
        }
    }
    return $rows
}

# written under another name and renamed, so that a CSV stands only whole
proc study::write_csv {path figures} {
    set part $path.part
    set handle [open $part w]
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
    file rename -force $part $path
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
    if {[dict exists $figures threshold] && [dict get $figures threshold] ne ""} {
        lappend lines "threshold_v = [format %.4f [dict get $figures threshold]]"
        foreach vector [lsort [dict keys [dict get $figures margins]]] {
            lappend lines "margin_${vector}_pct = [format %.3f [dict get $figures margins $vector margin]]"
        }
    }
    return $lines
}

# Monte Carlo sample: the count of transitions simulated, the misses, 1 for
# a sample right at every transition, and the worst delay where one switched
proc study::mc_lines {figures plan} {
    set misses [llength [dict get $figures misses]]
    set lines [list "transitions = [llength [dict get $plan edges]]" "misses = $misses" \
        "functional = [expr {$misses == 0}]"]
    set worst [dict get $figures worst]
    if {$worst ne ""} {
        lappend lines "delay_ps = [format %.2f [expr {1e12 * [dict get $worst delay]}]]"
    }
    return $lines
}

# A walk of the Monte Carlo visits every vector, so that each output is
# read at both of its values.
proc study::check_walk {vectors width} {
    set count [expr {1 << $width}]
    set seen [llength [lsort -unique $vectors]]
    if {$seen != $count} {
        fail "the sequence visits $seen of the $count vectors"
    }
}

# MAIN
proc study::usage {} {
    fail "usage: tclsh study/run.tcl CELL CORNER \[--out DIR\] \[--swing PCT\] \[--period NS\] \[--ramp NS\] \[--max-step STEP\] \[--sequence FILE\]
       tclsh study/run.tcl CELL \[CORNER\] --signoff \[--mc\] \[--swing PCT\] \[--period NS\] \[--ramp NS\] \[--max-step STEP\] \[--sequence FILE\]
       tclsh study/run.tcl CELL \[CORNER\] --signoff --probe"
}

# a path under the project's root as a relative one
proc study::project_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Lines to print: the figures for signoff, or a line on a one-off run.
# paths: extracted, gds and oneoff folders in place of study::folders
proc study::main {arguments {paths ""}} {
    variable folders
    variable sequence
    set paths [dict merge $folders $paths]
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        usage
    }
    set options [dict create extracted [dict get $paths extracted] gds [dict get $paths gds]]
    set out ""
    set file $sequence
    set mode oneoff
    set own_sequence 0
    set bench study
    set corner ""
    set swing ""
    set rest [lrange $arguments 1 end]
    if {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} {
        set corner [lindex $rest 0]
        set rest [lrange $rest 1 end]
    }
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        switch -- $flag {
            --signoff {set mode signoff}
            --mc - --probe {
                if {$bench ne "study"} {
                    usage
                }
                set bench [string range $flag 2 end]
            }
            --out - --period - --ramp - --max-step - --sequence - --swing {
                if {![llength $rest]} {
                    usage
                }
                set rest [lassign $rest value]
                switch -- $flag {
                    --out {set out $value}
                    --swing {set swing $value}
                    --sequence {set file $value; set own_sequence 1}
                    --max-step {dict set options max_step $value}
                    default {dict set options [string range $flag 2 end] $value}
                }
            }
            default {usage}
        }
    }

    if {$bench ne "study" && $mode ne "signoff"} {
        fail "--$bench runs only under signoff, as one of its samples (--signoff)"
    }
    if {$bench eq "probe"} {
        if {$own_sequence || $swing ne "" || [dict size $options] > 2} {
            fail "--probe takes no sequence or bench setting"
        }
        return [probe_main $cell $corner]
    }
    if {$bench eq "mc"} {
        foreach {key flag} {period --period max_step --max-step} {
            if {![dict exists $options $key]} {
                fail "--mc needs $flag: the Monte Carlo's period and step are its own"
            }
        }
        if {!$own_sequence} {
            fail "--mc needs --sequence: the Monte Carlo runs a walk of its own"
        }
        dict set options window 0
    }
    set vectors [read_sequence $file 3]
    if {$bench eq "mc"} {
        check_walk $vectors 3
    } else {
        check_full $vectors 3
    }
    variable raw_cells
    if {[dict exists $raw_cells $cell]} {
        if {$swing eq ""} {
            fail "$cell is a raw cell, read against its restoring inverter: it needs --swing"
        }
        set topology [raw_topology $cell [file join [dict get $options extracted] $cell.spice] $swing]
    } else {
        if {$swing ne ""} {
            fail "$cell is a library cell, read within 10% of its rails: --swing has no use"
        }
        set topology [library_topology $cell [dict get $options extracted]]
    }

    # run folder and corner
    if {$mode eq "signoff"} {
        signoff_env
        if {$corner ne "" && $corner ne $::env(SIGNOFF_CORNER)} {
            fail "the command line names corner $corner, but signoff runs this bench at $::env(SIGNOFF_CORNER) (SIGNOFF_CORNER)"
        }
        if {$out ne ""} {
            fail "--out has no use with --signoff, which writes in \$SIGNOFF_DIR"
        }
        set corner $::env(SIGNOFF_CORNER)
        set folder [file normalize $::env(SIGNOFF_DIR)]
        set csv [file join $folder study.csv]
        dict set topology netlist $::env(SIGNOFF_NETLIST)
        set options [dict merge $options [dict create corner $corner vdd $::env(SIGNOFF_VDD) \
            temp $::env(SIGNOFF_TEMP) header $::env(SIGNOFF_HEADER) folder [file join $folder study]]]
    } else {
        if {$corner eq ""} {
            usage
        }
        if {$out eq ""} {
            set out [dict get $paths oneoff]
        }
        set info [char::corner_info $corner]
        set folder [file normalize $out]
        set csv [file join $folder ${cell}_$corner.csv]
        set options [dict merge $options [dict create corner $corner vdd [dict get $info vdd] \
            temp [dict get $info temp] header "" folder [file join $folder run ${cell}_$corner]]]
    }
    file mkdir $folder
    file delete $csv
    if {$mode eq "signoff"} {
        set section [signoff_section $folder [expr {$bench eq "mc"}]]
    }

    set figures [run $topology $vectors $options]
    set figures [dict merge $figures [area $cell]]
    dict set figures run [dict create corner $corner vdd [dict get $options vdd] temp [dict get $options temp] \
        sequence [project_path $file] folder $folder]
    write_csv $csv $figures
    if {$bench eq "mc"} {
        return [mc_lines $figures [dict get $figures plan]]
    }
    if {$mode eq "signoff"} {
        return [signoff_lines $figures [dict get $options vdd]]
    }
    return [list "study: $cell $corner: [llength [dict get $figures misses]] misses, cpu [dict get $figures cpu] s, $csv"]
}

# signoff's variables of a run
proc study::signoff_env {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "--signoff needs $name from signoff"
        }
    }
}

# The section that signoff's header selects, written into the run folder as
# mismatch.txt; a Monte Carlo sample must draw from a mismatch section.
proc study::signoff_section {folder sample} {
    set section [header_section $::env(SIGNOFF_HEADER)]
    write_section [file join $folder mismatch.txt] $section
    if {$sample} {
        check_mismatch $section
    }
    return $section
}

# PROBE
# one run a sample; the drain current as signoff reads it
proc study::probe_main {cell corner} {
    variable folders
    signoff_env
    if {$corner ne "" && $corner ne $::env(SIGNOFF_CORNER)} {
        fail "the command line names corner $corner, but signoff runs this bench at $::env(SIGNOFF_CORNER) (SIGNOFF_CORNER)"
    }
    set netlist $::env(SIGNOFF_NETLIST)
    set ports [char::subckt_ports $netlist $cell]
    char::check_ports $cell $netlist $ports {A Y VDD VSS}
    set folder [file normalize $::env(SIGNOFF_DIR)]
    signoff_section $folder 1
    set options [dict create corner $::env(SIGNOFF_CORNER) vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
        header $::env(SIGNOFF_HEADER) netlists [list $netlist]]
    set run [file join $folder probe]
    char::prepare $run [probe_deck $cell $ports $options]
    lassign [dict get [char::run_all [list $run] 1] $run] status cpu
    if {$status} {
        fail "$run: ngspice failed; see its ngspice.log"
    }
    set text [char::run_log $run {"study: done"}]
    set found [regexp -all -inline -line {^\s*study: probe id_ua (\S+)\s*$} $text]
    if {[llength $found] != 2 || ![char::is_number [lindex $found 1]]} {
        fail "$run: ngspice.log holds no single drain current"
    }
    set current [lindex $found 1]
    if {$current <= 0} {
        fail "$run: a drain current of $current uA is not positive; the NMOS is not on"
    }
    return [list "id_ua = [format %.6g $current]"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
