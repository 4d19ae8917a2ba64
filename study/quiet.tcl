set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]
source [file join $here .. char liberty.tcl]

namespace eval study::quiet {
    variable inputs {A B CI}
    variable outputs {S CO}
    variable input CI
    variable output CO
    variable side {A 0 B 1}
    variable quiet B
    variable driver hv_inv_1
    variable resistance 5k      ;# ohm, the driver's output to pin B
    variable wire 15f           ;# F, pin B to ground
    variable index {1 1}        ;# of the point in char::slews and the cell's loads
    variable folders [dict create extracted [file join $study::root build extracted] \
        gds [file join $study::root build gds] out [file join $study::root build study quiet]]
}

proc study::quiet::fail {message} {
    error "quiet: $message"
}

# LIBERTY
# the simple attribute NAME of ITEMS as {simple NAME VALUE}, or empty where
# it is absent
proc study::quiet::simple {items name what} {
    set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items simple] $name]
    if {[llength $found] > 1} {
        fail "$what gives $name [llength $found] times"
    }
    return [lindex $found 0]
}

# A when is a conjunction of pins, each plain or negated, as "!A&B"; its
# pins and their levels as a dict.
proc study::quiet::when_state {when what} {
    if {[string trim $when] eq ""} {
        fail "$what: garbled when '$when'"
    }
    set state [dict create]
    foreach term [split $when &] {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $term -> negated pin] || [dict exists $state $pin]} {
            fail "$what: garbled when '$when'"
        }
        dict set state $pin [expr {$negated eq "" ? 1 : 0}]
    }
    return $state
}

proc study::quiet::same_state {a b} {
    if {[dict size $a] != [dict size $b]} {
        return 0
    }
    dict for {pin level} $a {
        if {![dict exists $b $pin] || [dict get $b $pin] != $level} {
            return 0
        }
    }
    return 1
}

proc study::quiet::numbers {text what} {
    set values [lmap value [split $text ,] {string trim $value}]
    foreach value $values {
        if {![char::is_number $value]} {
            fail "$what: '$value' is not a number"
        }
    }
    return $values
}

# a table's own index, or its template's
proc study::quiet::table_index {library table name what} {
    foreach source [list $table [lsearch -inline -index 2 [char::groups [lindex $library 3] lu_table_template] \
            [lindex $table 2]]] {
        set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 [lindex $source 3] complex] $name]
        if {[llength $found] > 1} {
            fail "$what gives $name [llength $found] times"
        }
        if {[llength $found] == 1} {
            set arguments [lindex $found 0 2]
            if {[llength $arguments] != 1} {
                fail "$what: garbled $name"
            }
            return [numbers [lindex $arguments 0] "$what $name"]
        }
    }
    fail "$what has no $name, in the table or its template [lindex $table 2]"
}

# Units and conditions, so that a Liberty of another corner or unit is
# never compared.
proc study::quiet::check_library {library vdd temp} {
    set items [lindex $library 3]
    set unit [simple $items time_unit Liberty]
    if {[lindex $unit 2] ne "1ns"} {
        fail "the Liberty's time_unit is '[lindex $unit 2]', not 1ns"
    }
    set capacitance [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $items complex] capacitive_load_unit]
    if {[llength $capacitance] != 1 || [string tolower [lindex $capacitance 0 2]] ne {1 pf}} {
        fail "the Liberty gives no capacitive_load_unit (1, pf)"
    }
    foreach {name value} [list nom_voltage $vdd nom_temperature $temp] {
        set found [lindex [simple $items $name Liberty] 2]
        if {![char::is_number $found] || $found != $value} {
            fail "the Liberty's $name is '$found', not $value of the run"
        }
    }
}

# cell_rise of CELL's CO from CI at the side state, in ns, at exactly one
# index pair. A timing group whose when is the side state is taken first.
# Failing that, a group with no when holds for every state, and the
# characteriser writes one, the worst of both side states, where the sense
# does not depend on the side state.
proc study::quiet::liberty_entry {library cell slew load} {
    variable input
    variable output
    variable side
    set cells [lsearch -all -inline -index 2 [char::groups [lindex $library 3] cell] [list $cell]]
    if {[llength $cells] != 1} {
        fail "the Liberty holds [llength $cells] cells $cell"
    }
    set pins [lsearch -all -inline -index 2 [char::groups [lindex $cells 0 3] pin] [list $output]]
    if {[llength $pins] != 1} {
        fail "$cell has [llength $pins] pins $output in the Liberty"
    }
    set what "$cell $input to $output when [char::when $side]"

    set matching {}
    set plain {}
    foreach group [char::groups [lindex $pins 0 3] timing] {
        set items [lindex $group 3]
        if {[lindex [simple $items related_pin "$cell $output timing"] 2] ne $input} {
            continue
        }
        set when [simple $items when $what]
        if {$when eq ""} {
            lappend plain $group
        } elseif {[same_state [when_state [lindex $when 2] $what] $side]} {
            lappend matching $group
        }
    }
    set groups [expr {[llength $matching] ? $matching : $plain}]
    if {[llength $groups] != 1} {
        fail "the Liberty holds [llength $groups] timing groups of $what"
    }
    set items [lindex $groups 0 3]
    set sense [lindex [simple $items timing_sense $what] 2]
    if {$sense ne "positive_unate"} {
        fail "$what: timing_sense '$sense', not positive_unate"
    }

    set tables [char::groups $items cell_rise]
    if {[llength $tables] != 1} {
        fail "$what has [llength $tables] cell_rise tables"
    }
    set table [lindex $tables 0]
    set slews [table_index $library $table index_1 "$what cell_rise"]
    set loads [table_index $library $table index_2 "$what cell_rise"]
    set rows [char::table_values $table "$what cell_rise"]
    if {[llength $rows] != [llength $slews] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1 ||
            [llength [lindex $rows 0]] != [llength $loads]} {
        fail "$what cell_rise: values are not [llength $slews] rows of [llength $loads]"
    }
    set i [lsearch -exact -real $slews $slew]
    set j [lsearch -exact -real $loads $load]
    if {$i < 0 || $j < 0} {
        fail "$what cell_rise has no entry at exactly $slew ns and $load pF"
    }
    return [lindex $rows $i $j]
}

proc study::quiet::read_entry {path cell vdd temp slew load} {
    set library [char::read_liberty $path]
    check_library $library $vdd $temp
    return [liberty_entry $library $cell $slew $load]
}

# DECK
# One deck for each way of holding B. The input ramp, window, stop time,
# step and loads are the characteriser's for the point, with the load
# scaled by the cell's drive; an undescribed cell, as a test core, is timed
# as a drive-1 adder.
proc study::quiet::point {cell corner} {
    variable index
    lassign $index i j
    set info {drive 1 stages 2}
    set loads $char::loads
    if {[dict exists $char::cells $cell]} {
        set info [char::cell_info $cell]
        set loads [char::cell_loads $cell]
    }
    return [lindex [char::points [list [lindex $char::slews $i]] [list [lindex $loads $j]] $corner $info] 0]
}

# options: corner, vdd, temp, header, cell, netlist, inverter (its netlist);
# held: ideal or driven
proc study::quiet::deck {options ports point held} {
    variable input
    variable output
    variable outputs
    variable side
    variable quiet
    variable driver
    variable resistance
    variable wire
    set cell [dict get $options cell]
    set vdd [dict get $options vdd]
    set t1 [char::t1]
    set half [dict get $point half]
    set how [expr {$held eq "ideal" ? "an ideal source" : "$driver through ${resistance}ohm and ${wire}F"}]

    set title "quiet-pin bench: $cell $input to $output when [char::when $side], $quiet from $how, [dict get $options corner]"
    set deck [study::deck_head $title [dict merge $options [dict create netlists \
        [list [dict get $options netlist] [dict get $options inverter]]]]]

    append deck "\n* SUPPLIES\nVDD vdd 0 $vdd\nVSS vss 0 0\n"
    append deck "\n* INPUT\nV[string toupper $input] [char::node $input] 0 pwl(0 0 ${t1}n 0\
        [format %.5f [expr {$t1 + [dict get $point full]}]]n $vdd)\n"
    append deck "\n* QUIET PIN\n"
    if {$held eq "ideal"} {
        append deck "V[string toupper $quiet] [char::node $quiet] 0 $vdd\n"
    } else {
        append deck "XQUIET vss quiet vdd vss $driver\n"
        append deck "RQUIET quiet [char::node $quiet] $resistance\nCQUIET [char::node $quiet] 0 $wire\n"
    }

    append deck "\n* CELL\n"
    set levels [dict remove $side $quiet]
    dict for {pin level} $levels {
        dict set levels $pin [expr {$level ? "vdd" : "vss"}]
    }
    append deck "[char::instance $cell $ports $levels]\n"
    foreach pin $outputs {
        append deck "CLOAD_$pin [char::node $pin] 0 [dict get $point load]p\n"
    }

    set level [expr {0.5 * $vdd}]
    set end [format %.5f [expr {$t1 + $half}]]
    append deck "\n.control\n"
    append deck "tran 1p [format %.5f [expr {$t1 + $half + 0.00025}]]n 0 [dict get $point step]p\n"
    append deck "meas tran delay trig v([char::node $input]) val=$level rise=1 targ v([char::node $output]) val=$level rise=last\n"
    append deck "meas tran settled find v([char::node $output]) at=${end}n\n"
    append deck "meas tran quiet_min min v([char::node $quiet]) from=${t1}n to=${end}n\n"
    append deck "echo \"quiet: done\"\n.endc\n.end\n"
    return $deck
}

# LOG
# The delay, the output's level at the window's end and the least level of
# the quiet pin, each once; within 1% of VDD at the end, as the
# characteriser's settled check.
proc study::quiet::read_log {dir vdd} {
    set text [char::run_log $dir {"quiet: done"}]
    set figures [dict create]
    foreach name {delay settled quiet_min} {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            fail "$dir: ngspice.log holds [expr {[llength $found] / 2}] $name measures, not one"
        }
        set value [lindex $found 1]
        if {![char::is_number $value]} {
            fail "$dir: $name '$value' is not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    if {[dict get $figures delay] <= 0} {
        fail "$dir: a delay of [dict get $figures delay] s is not positive"
    }
    if {abs([dict get $figures settled] - $vdd) > 0.01 * $vdd} {
        fail "$dir: the output reads [format %.4f [dict get $figures settled]] V at the window's end,\
            not within 1% of $vdd V"
    }
    return $figures
}

# RUN
# options as for deck, and folder; figures of both runs, in s and V, with
# their CPU seconds
proc study::quiet::run {options} {
    variable inputs
    variable outputs
    variable driver
    set cell [dict get $options cell]
    set netlist [dict get $options netlist]
    set ports [char::subckt_ports $netlist $cell]
    char::check_ports $cell $netlist $ports [concat $inputs $outputs VDD VSS]
    set inverter [dict get $options inverter]
    char::check_ports $driver $inverter [char::subckt_ports $inverter $driver] {A Y VDD VSS}
    set point [point $cell [dict get $options corner]]

    set folder [file normalize [dict get $options folder]]
    set dirs [dict create driven [file join $folder driven] ideal [file join $folder ideal]]
    dict for {held dir} $dirs {
        char::prepare $dir [deck $options $ports $point $held]
    }
    set results [char::run_all [dict values $dirs] 1]
    set figures [dict create]
    dict for {held dir} $dirs {
        lassign [dict get $results $dir] status cpu
        if {$status} {
            fail "$dir: ngspice failed; see its ngspice.log"
        }
        if {$cpu eq ""} {
            fail "$dir: no CPU time recorded"
        }
        dict set figures $held [dict merge [read_log $dir [dict get $options vdd]] [dict create cpu $cpu]]
    }
    return $figures
}

proc study::quiet::lines {figures liberty} {
    set delay [expr {1e12 * [dict get $figures driven delay]}]
    set ideal [expr {1e12 * [dict get $figures ideal delay]}]
    set entry [expr {1e3 * $liberty}]
    if {$entry <= 0} {
        fail "a Liberty entry of $liberty ns is not positive"
    }
    return [list "delay_ps = [format %.2f $delay]" "ideal_ps = [format %.2f $ideal]" \
        "liberty_ps = [format %.2f $entry]" "excess_pct = [format %.2f [expr {100.0 * ($delay - $entry) / $entry}]]"]
}

# MAIN
proc study::quiet::usage {} {
    fail "usage: tclsh study/quiet.tcl CELL CORNER --lib FILE \[--out DIR\]
       tclsh study/quiet.tcl CELL \[CORNER\] --signoff"
}

# paths: extracted, gds and out folders in place of study::quiet::folders
proc study::quiet::main {arguments {paths ""}} {
    variable folders
    variable driver
    set paths [dict merge $folders $paths]
    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        usage
    }
    set rest [lrange $arguments 1 end]
    set corner ""
    if {[llength $rest] && [string index [lindex $rest 0] 0] ne "-"} {
        set rest [lassign $rest corner]
    }
    set mode oneoff
    set lib ""
    set out ""
    while {[llength $rest]} {
        set rest [lassign $rest flag]
        switch -- $flag {
            --signoff {set mode signoff}
            --lib - --out {
                if {![llength $rest] || [lindex $rest 0] eq ""} {
                    usage
                }
                set rest [lassign $rest [string range $flag 2 end]]
            }
            default {usage}
        }
    }

    set extracted [dict get $paths extracted]
    set inverter [file join $extracted $driver.spice]
    if {$mode eq "signoff"} {
        study::signoff_env
        if {$corner ne "" && $corner ne $::env(SIGNOFF_CORNER)} {
            fail "the command line names corner $corner, but signoff runs this bench at $::env(SIGNOFF_CORNER) (SIGNOFF_CORNER)"
        }
        if {$lib ne "" || $out ne ""} {
            fail "--lib and --out have no use with --signoff, which reads the corner's committed Liberty and writes in \$SIGNOFF_DIR"
        }
        set corner $::env(SIGNOFF_CORNER)
        set lib [file join $study::root lib [char::lib_name $corner]]
        set netlist [file normalize $::env(SIGNOFF_NETLIST)]
        set options [dict create corner $corner vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
            header $::env(SIGNOFF_HEADER) folder [file join [file normalize $::env(SIGNOFF_DIR)] quiet]]
        set fresh [list $inverter]
    } else {
        if {$corner eq "" || $lib eq ""} {
            usage
        }
        set info [char::corner_info $corner]
        if {$out eq ""} {
            set out [dict get $paths out]
        }
        set netlist [file join $extracted $cell.spice]
        set options [dict create corner $corner vdd [dict get $info vdd] temp [dict get $info temp] \
            header "" folder [file join [file normalize $out] ${cell}_$corner]]
        set fresh [list $netlist $inverter]
    }
    foreach path [lsort -unique [concat $fresh [list $netlist]]] {
        if {![file readable $path]} {
            fail "no netlist $path; run signoff extract signoff/hv.toml first"
        }
    }
    foreach path $fresh {
        study::check_fresh $path [file join [dict get $paths gds] [file rootname [file tail $path]].gds]
    }

    set point [point $cell $corner]
    set entry [read_entry $lib $cell [dict get $options vdd] [dict get $options temp] \
        [dict get $point slew] [dict get $point load]]
    set figures [run [dict merge $options [dict create cell $cell netlist $netlist inverter $inverter]]]
    return [lines $figures $entry]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::quiet::main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
