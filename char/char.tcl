set here [file dirname [file normalize [info script]]]
foreach file {measure library deck pool liberty} {
    source [file join $here $file.tcl]
}
source [file join $here .. layout cells.tcl]

# PLAN
proc char::plan {corner cells options} {
    variable slews
    set tasks {}
    foreach cell $cells {
        set info [cell_info $cell]
        if {[dict exists $info physical]} {
            continue
        }
        set netlist [file normalize [file join [dict get $options extracted] $cell.spice]]
        set ports [subckt_ports $netlist $cell]
        set outputs [dict keys [dict get $info function]]
        check_ports $cell $netlist $ports [concat [cell_inputs $info] $outputs VDD VSS]
        set inputs [lsearch -all -inline -not -regexp $ports "^([join [concat VDD VSS $outputs] |])\$"]

        # One transient an input and side state serves every output that it
        # switches, as both S and CO of an adder.
        set base [file join [dict get $options out] $cell]
        set shared [dict create]
        set index 0
        foreach output $outputs {
            foreach arc [arcs [dict get $info function $output] $inputs] {
                foreach side [dict get $arc sides] {
                    dict lappend shared [list [dict get $arc input] $side] \
                        [dict create output $output arc $arc arc_index $index]
                }
                incr index
            }
        }
        set k 0
        dict for {key entries} $shared {
            lassign $key input side
            set step [expr {[dict exists $options step] ? [dict get $options step] : ""}]
            set points [points $slews [cell_loads $cell] $corner $info $step]
            set dir [file join $base "arc$k"]
            set deck [arc_deck $cell $corner $ports $input [lmap entry $entries {dict get $entry output}] \
                $side $points $netlist]
            lappend tasks [dict create kind arc cell $cell dir $dir deck $deck input $input \
                side $side entries $entries points $points netlist $netlist ports $ports]
            incr k
        }
        set dir [file join $base leakage]
        lappend tasks [dict create kind leakage cell $cell dir $dir output "" \
            deck [leakage_deck $cell $corner $ports $inputs $outputs $netlist] \
            inputs $inputs outputs $outputs info $info]
    }
    return $tasks
}

# ARC POINTS
# Figures of every point of a transient: a dict by output and arc index of
# cell_rise, cell_fall, the transitions and the internal energies, in ns and
# pJ. The internal energy of a window is less the load of every output that
# rises in it, and goes to each output's arc. The input's charge is kept for
# the pin capacitance.
proc char::read_points {task corner} {
    set vdd [dict get [corner_info $corner] vdd]
    set dir [dict get $task dir]
    set points [dict get $task points]
    set entries [dict get $task entries]
    set markers [lmap k [lsearch -all $points *] {format "char: point %d done" $k}]
    run_log $dir $markers

    set input [dict get $task input]
    set in [string tolower "v([node $input])"]
    set vectors [list $in]
    foreach entry $entries {
        lappend vectors [string tolower "v([node [dict get $entry output]])"]
    }
    set what "[dict get $task cell] $input to [join [lmap entry $entries {dict get $entry output}] {, }]"

    set result {}
    set k 0
    foreach point $points {
        set wave [read_waveforms [file join $dir "point_$k.dat"] [concat $vectors i(vdd) i(vin)]]
        set half [expr {[dict get $point half] * 1e-9}]
        set t1 [expr {[t1] * 1e-9}]
        set times [dict get $wave time]
        set end [lindex $times end]
        if {abs($end - [stop [dict get $point half]] * 1e-9) > 1e-12} {  ;# 1 ps, the tran print step
            error "char: $what point $k: the waveform ends at $end s, short of its stop time"
        }
        set windows [list $t1 [expr {$t1 + $half}] [expr {$t1 + $half}] $end]
        set load [expr {[dict get $point load] * 1e-12}]

        set figures [dict create]
        foreach {from to} $windows in_direction {rise fall} {
            set supply [expr {-$vdd * [integral $times [dict get $wave i(vdd)] $from $to]}]
            set static [expr {-$vdd * [tail_current $times [dict get $wave i(vdd)] $from $to] * ($to - $from)}]
            set energy [expr {$supply - $static}]
            set edges {}
            foreach entry $entries vector [lrange $vectors 1 end] {
                set positive [expr {[dict get $entry arc sense] eq "positive_unate"}]
                set out_direction [expr {($in_direction eq "rise") == $positive ? "rise" : "fall"}]
                set label "$what point $k"
                if {[catch {edge $wave $in $vector $in_direction $out_direction $vdd $from $to} edge]} {
                    error "char: $label: [regsub {^char: } $edge {}]"
                }
                settled $wave $vector [expr {$out_direction eq "rise" ? $vdd : 0.0}] $vdd $to $label
                if {$out_direction eq "rise"} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                lappend edges $out_direction $edge
            }
            foreach entry $entries {out_direction edge} $edges {
                set key [list [dict get $entry output] [dict get $entry arc_index]]
                dict set figures $key cell_$out_direction [expr {[dict get $edge delay] * 1e9}]
                dict set figures $key ${out_direction}_transition [expr {[dict get $edge slew] * 1e9}]
                dict set figures $key ${out_direction}_power [expr {$energy * 1e12}]
            }
            set charge [integral $times [dict get $wave i(vin)] $from $to]
            dict set figures input ${in_direction}_capacitance [expr {abs($charge) / $vdd * 1e12}]
        }
        lappend result $figures
        incr k
    }
    return $result
}

# ARC TABLES
# Tables of every output of a transient, by output and arc index, from the
# figures of its points
proc char::arc_tables {task found} {
    variable library
    set points [dict get $task points]
    set width [llength [lsort -unique [lmap p $points {dict get $p load}]]]
    lassign [split $library(pin_cap)] cap_slew cap_load
    set cap_point [expr {$cap_slew * $width + $cap_load}]
    if {$cap_point >= [llength $found]} {
        error "char: [dict get $task cell] [dict get $task input]: no point for the pin capacitance"
    }
    set capacitance [dict get [lindex $found $cap_point] input]

    set result [dict create]
    foreach entry [dict get $task entries] {
        set key [list [dict get $entry output] [dict get $entry arc_index]]
        set tables $capacitance
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set values [lmap figures $found {dict get $figures $key $name}]
            set table {}
            for {set i 0} {$i < [llength $values]} {incr i $width} {
                lappend table [lrange $values $i [expr {$i + $width - 1}]]
            }
            dict set tables $name $table
        }
        dict set result $key $tables
    }
    return $result
}

# GUARD
# One point a cell runs again at the guard step: the one whose step is
# largest against the least output transition that it times.
proc char::guard_candidates {task found} {
    set candidates {}
    set k 0
    foreach point [dict get $task points] figures $found {
        set least ""
        dict for {key values} $figures {
            if {$key eq "input"} {
                continue
            }
            foreach name {rise_transition fall_transition} {
                set value [dict get $values $name]
                if {$value <= 0} {
                    error "char: [dict get $task cell] point $k: a $name of $value ns"
                }
                if {$least eq "" || $value < $least} {
                    set least $value
                }
            }
        }
        if {$least eq ""} {
            error "char: [dict get $task cell] point $k times no output"
        }
        lappend candidates [dict create task $task index $k point $point figures $figures \
            ratio [expr {1e-3 * [dict get $point step] / $least}]]
        incr k
    }
    return $candidates
}

proc char::guard_pick {candidates} {
    if {![llength $candidates]} {
        error "char: no point for the guard"
    }
    set best [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate ratio] > [dict get $best ratio]} {
            set best $candidate
        }
    }
    return $best
}

# Every delay and transition of the point within 1% or 1 ps of the guard
# run; the worst difference as {difference bound name output}, in ns.
proc char::guard_compare {what main reference} {
    variable library
    set worst {}
    set keys [lsearch -all -inline -not [dict keys $reference] input]
    if {[lsort $keys] ne [lsort [lsearch -all -inline -not [dict keys $main] input]]} {
        error "char: guard: $what: the guard run times [join $keys {, }], the table run [join [dict keys $main] {, }]"
    }
    foreach key $keys {
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set value [dict get $main $key $name]
            set against [dict get $reference $key $name]
            set difference [expr {abs($value - $against)}]
            set bound [agreement_bound $against]
            if {$difference > $bound} {
                error "char: guard: $what: [lindex $key 0] $name [format %.5f $value] ns at the point's step,\
                    [format %.5f $against] ns at $library(guard_step) ps, more than 1% and 1 ps apart"
            }
            if {![llength $worst] || $difference / $bound > [lindex $worst 0] / [lindex $worst 1]} {
                set worst [list $difference $bound $name [lindex $key 0]]
            }
        }
    }
    return $worst
}

proc char::guard_task {candidate corner} {
    variable library
    set task [dict get $candidate task]
    set point [dict merge [dict get $candidate point] [dict create step $library(guard_step)]]
    set dir [file join [file dirname [dict get $task dir]] guard]
    set outputs [lmap entry [dict get $task entries] {dict get $entry output}]
    set deck [arc_deck [dict get $task cell] $corner [dict get $task ports] [dict get $task input] $outputs \
        [dict get $task side] [list $point] [dict get $task netlist]]
    return [dict merge $task [dict create kind guard dir $dir deck $deck points [list $point]]]
}

# LEAKAGE
proc char::read_leakage {task corner} {
    variable library
    set vdd [dict get [corner_info $corner] vdd]
    set inputs [dict get $task inputs]
    set outputs [dict get $task outputs]
    set function [dict get $task info function]
    set states [states $inputs]
    set markers [lmap k [lsearch -all $states *] {format "char: state %d " $k}]
    set bound [expr {$library(abstol) * $vdd * 1e12}]  ;# pW
    set text [run_log [dict get $task dir] $markers]

    set result {}
    set index 0
    foreach state $states {
        set pattern "char: state $index current (\\S+)"
        foreach output $outputs {
            append pattern " $output (\\S+)"
        }
        set match [regexp -line -inline "^$pattern\\s*\$" $text]
        if {[llength $match] == 0} {
            error "char: [dict get $task cell]: garbled leakage line for state $index"
        }
        set current [lindex $match 1]
        set values [lrange $match 2 end]
        foreach value [concat $current $values] {
            if {![is_number $value]} {
                error "char: [dict get $task cell]: leakage state $index: '$value' is not a number"
            }
        }
        foreach output $outputs value $values {
            set expected [expr {[evaluate [dict get $function $output] $state] ? $vdd : 0.0}]
            if {abs($value - $expected) > 0.1 * $vdd} {  ;# 10% of a rail, as signoff's logic check
                error "char: [dict get $task cell] with [when $state]: $output reads $value V, expected $expected V"
            }
        }
        # A state below zero is written as 0. The operating point solves the
        # supply current only to abstol, and the tie cells' 1e-17 A comes out
        # with either sign; more than abstol into the supply is a fault.
        set value [expr {-$current * $vdd * 1e12}]
        if {$value < -$bound} {
            error "char: [dict get $task cell] with [when $state]: leakage [format %.4g $value] pW, more than 1 pA times VDD into the supply"
        }
        lappend result [dict create when [when $state] value [expr {max($value, 0.0)}]]
        incr index
    }
    return $result
}

# RUN
# Runs TASKS in the pool; CPU seconds by folder.
proc char::run_tasks {tasks jobs} {
    foreach task $tasks {
        prepare [dict get $task dir] [dict get $task deck]
    }
    set results [run_all [lmap task $tasks {dict get $task dir}] $jobs]
    set cpu [dict create]
    foreach task $tasks {
        set dir [dict get $task dir]
        lassign [dict get $results $dir] status seconds
        if {$status} {
            error "char: $dir: ngspice failed; see [file join $dir ngspice.log]"
        }
        if {$seconds eq ""} {
            error "char: $dir: no CPU time recorded"
        }
        dict set cpu $dir $seconds
    }
    return $cpu
}

# CHARACTERISE
# A fixed step (option step) makes a reference run, which has no guard.
proc char::characterise {corner cells options} {
    corner_info $corner
    kit_root
    set tasks [plan $corner $cells $options]
    set seconds [run_tasks $tasks [dict get $options jobs]]

    set data [dict create]
    set cpu [dict create]
    set candidates [dict create]
    foreach task $tasks {
        set cell [dict get $task cell]
        set kind [dict get $task kind]
        if {![dict exists $cpu $cell,$kind]} {
            dict set cpu $cell,$kind 0.0
        }
        dict set cpu $cell,$kind [expr {[dict get $cpu $cell,$kind] + [dict get $seconds [dict get $task dir]]}]
        if {$kind eq "leakage"} {
            dict set data $cell leakage [read_leakage $task $corner]
            dict set data $cell,states [llength [states [dict get $task inputs]]]
            continue
        }
        set points [read_points $task $corner]
        set found [arc_tables $task $points]
        dict lappend candidates $cell {*}[guard_candidates $task $points]
        foreach entry [dict get $task entries] {
            set key [list [dict get $entry output] [dict get $entry arc_index]]
            dict set data $cell arcs $key arc [dict get $entry arc]
            dict lappend data $cell,tables,$key [dict get $found $key]
        }
        dict incr data $cell,points [llength [dict get $task points]]
    }

    set guards {}
    if {[dict get $options step] eq ""} {
        set guards [guard $corner $candidates [dict get $options jobs]]
    }
    set library [dict create]
    foreach cell $cells {
        set info [cell_info $cell]
        set area [lef_area [file join [dict get $options lef] $cell.lef] $cell]
        set entry [dict create area $area info $info]
        if {![dict exists $info physical]} {
            dict set entry leakage [dict get $data $cell leakage]
            dict set entry points [expr {[dict exists $data $cell,points] ? [dict get $data $cell,points] : 0}]
            dict set entry states [dict get $data $cell,states]
            dict set entry cpu_arcs [expr {[dict exists $cpu $cell,arc] ? [dict get $cpu $cell,arc] : 0.0}]
            dict set entry cpu_leakage [dict get $cpu $cell,leakage]
            set arcs {}
            if {[dict exists $data $cell arcs]} {
                set found [dict get $data $cell arcs]
                foreach key [lsort -integer -index 1 [dict keys $found]] {
                    set value [dict get $found $key]
                    lappend arcs [dict merge $value [dict create output [lindex $key 0] \
                        tables [merge_sides [dict get $data $cell,tables,$key]]]]
                }
            }
            dict set entry arcs $arcs
        }
        dict set library $cell $entry
    }
    return [list $library $guards]
}

# The guard point of each cell at the guard step; a row a cell of cell,
# input, side, slew, load, step, ratio, worst difference and its bound.
proc char::guard {corner candidates jobs} {
    set picks [dict create]
    set tasks {}
    dict for {cell list} $candidates {
        set pick [guard_pick $list]
        set task [guard_task $pick $corner]
        dict set picks $cell [list $pick $task]
        lappend tasks $task
    }
    run_tasks $tasks $jobs
    set rows {}
    dict for {cell pair} $picks {
        lassign $pair pick task
        set point [dict get $pick point]
        set what "$cell [dict get $task input] with [when [dict get $task side]] at [dict get $point slew] ns and [dict get $point load] pF"
        set reference [lindex [read_points $task $corner] 0]
        lassign [guard_compare $what [dict get $pick figures] $reference] difference bound name output
        lappend rows [list $cell [dict get $task input] [when [dict get $task side]] [dict get $point slew] \
            [dict get $point load] [dict get $point step] [dict get $pick ratio] $output $name $difference $bound]
    }
    return $rows
}

# worst of the side states
proc char::merge_sides {side_tables} {
    set result [dict create]
    foreach key [dict keys [lindex $side_tables 0]] {
        set values [lmap tables $side_tables {dict get $tables $key}]
        if {[string match *_capacitance $key]} {
            dict set result $key [tcl::mathfunc::max {*}$values]
        } else {
            dict set result $key [worst_table $values]
        }
    }
    return $result
}

# BUDGET
proc char::budget_text {corner library guards} {
    set text "# CPU seconds of the $corner characterisation, user plus system time of each ngspice run\n"
    append text [format "%-12s %7s %9s %9s %7s %9s %9s\n" cell points arcs_s per_point states leakage_s total_s]
    dict for {cell entry} $library {
        if {![dict exists $entry points]} {
            continue
        }
        set points [dict get $entry points]
        set arcs [dict get $entry cpu_arcs]
        set leakage [dict get $entry cpu_leakage]
        set per_point [expr {$points ? [format %.4f [expr {$arcs / $points}]] : "-"}]
        append text [format "%-12s %7d %9.2f %9s %7d %9.2f %9.2f\n" $cell $points $arcs $per_point \
            [dict get $entry states] $leakage [expr {$arcs + $leakage}]]
    }
    append text [guard_text $guards]
    return $text
}

proc char::guard_text {guards} {
    variable library
    if {![llength $guards]} {
        return "# no guard: every point ran at one fixed step\n"
    }
    set text "# guard: the point of each cell with the largest step against its least transition, again at $library(guard_step) ps\n"
    append text [format "%-14s %-5s %-10s %6s %7s %7s %7s %-6s %-16s %10s %8s\n" \
        cell input side slew_ns load_pf step_ps ratio output worst diff_ns bound_ns]
    foreach row $guards {
        lassign $row cell input side slew load step ratio output name difference bound
        append text [format "%-14s %-5s %-10s %6s %7s %7d %7.4f %-6s %-16s %10.5f %8.5f\n" \
            $cell $input [expr {$side eq "" ? "-" : $side}] $slew $load $step $ratio $output $name $difference $bound]
    }
    return $text
}

# MAIN
proc char::main {argv} {
    variable root
    if {[llength $argv] < 1} {
        error "usage: tclsh char/char.tcl CORNER ?--jobs N? ?--cells LIST? ?--step PS? ?--extracted DIR? ?--lef DIR? ?--out DIR? ?--lib FILE?"
    }
    set corner [lindex $argv 0]
    corner_info $corner
    set defaults [dict create lib build/lib/[lib_name $corner] out build/char/$corner]
    set options [dict merge [dict create jobs "" cells "" step "" extracted build/extracted lef build/lef] $defaults]
    foreach {key value} [lrange $argv 1 end] {
        set name [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $options $name] || $value eq ""} {
            error "char: unknown or empty option '$key'"
        }
        dict set options $name $value
    }
    if {[dict get $options jobs] eq ""} {
        dict set options jobs [jobs_default]
    }
    set step [dict get $options step]
    if {$step ne "" && (![string is integer -strict $step] || $step < 1)} {
        error "char: --step '$step' is not a whole number of ps"
    }
    set cells [dict get $options cells]
    set own [expr {$cells ne "" ? "a run of chosen cells" : $step ne "" ? "a run at a fixed step" : ""}]
    if {$cells eq ""} {
        set cells [hv::library_cells [file join $root signoff hv.toml]]
    }
    if {$own ne ""} {
        dict for {key path} $defaults {
            if {[file normalize [dict get $options $key]] eq [file normalize $path]} {
                error "char: $own must name its own --$key; $path is the whole library's"
            }
        }
    }
    foreach cell $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "char: cell $cell is named twice"
        }
    }
    set lib [dict get $options lib]
    variable corners
    foreach other [dict keys $corners] {
        if {$other ne $corner && [file tail $lib] eq [lib_name $other]} {
            error "char: $lib is the $other Liberty's name, not the $corner one's"
        }
    }
    file delete $lib

    lassign [characterise $corner $cells $options] library guards
    file mkdir [file dirname $lib]
    set handle [open $lib.part w]
    puts -nonewline $handle [liberty_text $corner $library]
    close $handle
    file rename -force $lib.part $lib

    file mkdir [dict get $options out]
    set handle [open [file join [dict get $options out] budget.txt] w]
    puts -nonewline $handle [budget_text $corner $library $guards]
    close $handle
    puts "char: wrote $lib"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
