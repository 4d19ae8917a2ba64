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
        set pins [concat [cell_inputs $info] $outputs VDD VSS]
        foreach pin $pins {
            if {$pin ni $ports} {
                error "char: $cell has no port $pin in $netlist"
            }
        }
        foreach port $ports {
            if {$port ni $pins} {
                error "char: $cell: port $port of $netlist is no pin of the cell's description ([join $pins {, }])"
            }
        }
        if {[llength [lsort -unique $ports]] != [llength $ports]} {
            error "char: $cell names a port twice in $netlist"
        }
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
            set points [points $slews [cell_loads $cell] $corner [dict get $info drive]]
            set dir [file join $base "arc$k"]
            set deck [arc_deck $cell $corner $ports $input [lmap entry $entries {dict get $entry output}] \
                $side $points $netlist]
            lappend tasks [dict create kind arc cell $cell dir $dir deck $deck input $input \
                side $side entries $entries points $points]
            incr k
        }
        set dir [file join $base leakage]
        lappend tasks [dict create kind leakage cell $cell dir $dir output "" \
            deck [leakage_deck $cell $corner $ports $inputs $outputs $netlist] \
            inputs $inputs outputs $outputs info $info]
    }
    return $tasks
}

# ARC TABLES
# Tables of every output of a transient, by output and arc index. The
# internal energy of a window is less the load of every output that rises in
# it, and goes to each output's arc.
proc char::read_arc {task corner} {
    variable library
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
    set width [llength [lsort -unique [lmap p $points {dict get $p load}]]]
    lassign [split $library(pin_cap)] cap_slew cap_load
    set cap_point [expr {$cap_slew * $width + $cap_load}]

    set rows [dict create]
    set capacitance [dict create]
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
                dict lappend rows $key,cell_$out_direction [expr {[dict get $edge delay] * 1e9}]
                dict lappend rows $key,${out_direction}_transition [expr {[dict get $edge slew] * 1e9}]
                dict lappend rows $key,${out_direction}_power [expr {$energy * 1e12}]
            }
            if {$k == $cap_point} {
                set charge [integral $times [dict get $wave i(vin)] $from $to]
                dict set capacitance ${in_direction}_capacitance [expr {abs($charge) / $vdd * 1e12}]
            }
        }
        incr k
    }
    foreach name {rise_capacitance fall_capacitance} {
        if {![dict exists $capacitance $name]} {
            error "char: $what: no point for the pin capacitance"
        }
    }

    set result [dict create]
    foreach entry $entries {
        set key [list [dict get $entry output] [dict get $entry arc_index]]
        set tables $capacitance
        foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set values [dict get $rows $key,$name]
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

# CHARACTERISE
proc char::characterise {corner cells options} {
    corner_info $corner
    kit_root
    set tasks [plan $corner $cells $options]
    foreach task $tasks {
        prepare [dict get $task dir] [dict get $task deck]
    }
    set results [run_all [lmap task $tasks {dict get $task dir}] [dict get $options jobs]]

    set data [dict create]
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
        set cell [dict get $task cell]
        set kind [dict get $task kind]
        dict set cpu $cell,$kind [expr {[dict exists $cpu $cell,$kind] ? [dict get $cpu $cell,$kind] + $seconds : $seconds}]
        if {$kind eq "leakage"} {
            dict set data $cell leakage [read_leakage $task $corner]
            dict set data $cell,states [llength [states [dict get $task inputs]]]
            continue
        }
        set found [read_arc $task $corner]
        foreach entry [dict get $task entries] {
            set key [list [dict get $entry output] [dict get $entry arc_index]]
            dict set data $cell arcs $key arc [dict get $entry arc]
            dict lappend data $cell,tables,$key [dict get $found $key]
        }
        dict incr data $cell,points [llength [dict get $task points]]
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
    return $library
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
proc char::budget_text {corner library} {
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
    return $text
}

# MAIN
proc char::main {argv} {
    variable root
    if {[llength $argv] < 1} {
        error "usage: tclsh char/char.tcl CORNER ?--jobs N? ?--cells LIST? ?--extracted DIR? ?--lef DIR? ?--out DIR? ?--lib FILE?"
    }
    set corner [lindex $argv 0]
    corner_info $corner
    set defaults [dict create lib build/lib/[lib_name $corner] out build/char/$corner]
    set options [dict merge [dict create jobs "" cells "" extracted build/extracted lef build/lef] $defaults]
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
    set cells [dict get $options cells]
    if {$cells eq ""} {
        set cells [hv::library_cells [file join $root signoff hv.toml]]
    } else {
        dict for {key path} $defaults {
            if {[file normalize [dict get $options $key]] eq [file normalize $path]} {
                error "char: a run of chosen cells must name its own --$key; $path is the whole library's"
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

    set library [characterise $corner $cells $options]
    file mkdir [file dirname $lib]
    set handle [open $lib.part w]
    puts -nonewline $handle [liberty_text $corner $library]
    close $handle
    file rename -force $lib.part $lib

    file mkdir [dict get $options out]
    set handle [open [file join [dict get $options out] budget.txt] w]
    puts -nonewline $handle [budget_text $corner $library]
    close $handle
    puts "char: wrote $lib"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
