namespace eval study {}

# LOG
# A failed measure or a run that stopped early voids the run. ngspice only
# warns of PWL time points out of order and then runs on, and a wrdata that
# can't open its file prints the system's error and goes on too.
proc study::read_log {dir plan} {
    set text [char::run_log $dir {"study: done"}]
    foreach line [split $text \n] {
        if {[regexp {non-increasing PWL time points} $line]} {
            fail "$dir: ngspice reports '[string trim $line]'"
        }
        if {[regexp {^\s*outputs\.dat: (.+)$} $line -> reason]} {
            fail "$dir: wrdata could not write outputs.dat: [string trim $reason]"
        }
    }
    set wanted [dict create]
    foreach name [measures $plan] {
        dict set wanted $name 1
    }
    set found [dict create]
    set ops [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*study: op (\S+)(.*)$} $line -> vector rest]} {
            set words [regexp -all -inline {\S+} $rest]
            if {[llength $words] != 2 * [llength [dict get $plan outputs]]} {
                fail "$dir: garbled operating point '[string trim $line]'"
            }
            foreach {output value} $words {
                if {$output ni [dict get $plan outputs] || ![char::is_number $value]} {
                    fail "$dir: garbled operating point '[string trim $line]'"
                }
                dict set ops $vector $output [expr {double($value)}]
            }
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s*(\S*)} $line -> name value] || ![dict exists $wanted $name]} {
            continue
        }
        if {![char::is_number $value]} {
            fail "$dir: measure $name reads '$value', not a number"
        }
        if {[dict exists $found $name]} {
            fail "$dir: measure $name is printed twice"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name [dict keys $wanted] {
        if {![dict exists $found $name]} {
            fail "$dir: ngspice.log lacks measure $name"
        }
    }
    foreach vector [lsort -unique [dict get $plan vectors]] {
        if {![dict exists $ops $vector]} {
            fail "$dir: ngspice.log lacks the operating point of $vector"
        }
    }
    return [dict create measures $found ops $ops]
}

# WAVEFORM
# The outputs' waveform is read once and deleted, so that no run keeps one.
proc study::read_outputs {dir plan} {
    set path [file join $dir outputs.dat]
    set names [lmap output [dict get $plan outputs] {string cat v( [node out $output] )}]
    set wave [char::read_waveforms $path $names]
    file delete $path
    set end [lindex [dict get $wave time] end]
    if {$end < 1e-9 * [lindex [dict get $plan ends] end]} {
        fail "$dir: the waveform ends at [format %.4g $end] s, before the last period ends"
    }
    return $wave
}

# CROSSINGS
# The last crossing of LEVEL in each period, as {time rise|fall}, or {} where
# it has none; bounds are the periods' edges in s.
proc study::last_crossings {times values level bounds} {
    set events {}
    foreach direction {rise fall} {
        foreach t [char::crossings $times $values $level $direction [lindex $times 0] [lindex $times end]] {
            lappend events [list $t $direction]
        }
    }
    set count [expr {[llength $bounds] - 1}]
    set result [lrepeat $count {}]
    set period 0
    foreach event [lsort -real -index 0 $events] {
        set t [lindex $event 0]
        while {$period < $count && $t >= [lindex $bounds [expr {$period + 1}]]} {
            incr period
        }
        if {$period < $count && $t >= [lindex $bounds $period]} {
            lset result $period $event
        }
    }
    return $result
}

# FIGURES
# Right: within the band of the output's rail at the end of the period.
proc study::right {level value vdd band} {
    if {$value} {
        return [expr {$level >= (1.0 - $band) * $vdd}]
    }
    return [expr {$level <= $band * $vdd}]
}

# Raw: past the restoring inverter's threshold by the swing, a percentage
# of VDD.
proc study::raw_right {level value threshold swing vdd} {
    set past [expr {$value ? $level - $threshold : $threshold - $level}]
    return [expr {$past >= 0.01 * $swing * $vdd}]
}

proc study::band_fraction {plan} {
    if {[dict get $plan band] ni {restored raw}} {
        fail "output band '[dict get $plan band]' is not known"
    }
    return [dict get $plan settings band]
}

# value of an output at the node that is timed: a raw cell's restoring
# inverter inverts it
proc study::timed_value {plan value} {
    return [expr {[dict get $plan band] eq "raw" ? !$value : $value}]
}

proc study::figures {plan log wave vdd} {
    set measures [dict get $log measures]
    set outputs [dict get $plan outputs]
    set vectors [dict get $plan vectors]
    set values [dict get $plan values]
    set band [band_fraction $plan]
    set raw [expr {[dict get $plan band] eq "raw"}]
    set threshold [expr {$raw ? [dict get $measures threshold] : ""}]
    if {$raw && ($threshold <= 0 || $threshold >= $vdd)} {
        fail "the restoring inverter's threshold of $threshold V lies outside the supply"
    }
    set half [expr {0.5 * $vdd}]
    set window [expr {1e-9 * [dict get $plan window]}]

    # levels at the end of every period
    set levels {}
    set high [dict create]
    set low [dict create]
    set k 0
    foreach vector $vectors {
        foreach output $outputs {
            set level [dict get $measures [string tolower end_${k}_$output]]
            set value [dict get $values $vector $output]
            lappend levels [dict create period $k vector $vector output $output level $level value $value]
            set side [expr {$value ? "high" : "low"}]
            if {![dict exists [set $side] $output] ||
                    ($value && $level < [dict get $high $output level]) ||
                    (!$value && $level > [dict get $low $output level])} {
                dict set $side $output [dict create level $level period $k vector $vector]
            }
        }
        incr k
    }

    # raw: each vector's least margin past the threshold, percent of VDD
    set margins [dict create]
    foreach row [expr {$raw ? $levels : {}}] {
        set level [dict get $row level]
        set past [expr {100.0 * ([dict get $row value] ? $level - $threshold : $threshold - $level) / $vdd}]
        set vector [dict get $row vector]
        if {![dict exists $margins $vector] || $past < [dict get $margins $vector margin]} {
            dict set margins $vector [dict create margin $past period [dict get $row period] \
                output [dict get $row output]]
        }
    }

    # inner nodes at the end of every period
    set nodes {}
    set k 0
    foreach vector $vectors {
        foreach probe [dict get $plan probes] {
            lappend nodes [dict create period $k vector $vector node $probe \
                level [dict get $measures [string tolower node_${k}_$probe]]]
        }
        incr k
    }

    # crossings and misses
    set bounds [concat 0.0 [lmap t [dict get $plan ends] {expr {1e-9 * $t}}]]
    set crossings [dict create]
    foreach output $outputs {
        dict set crossings $output [last_crossings [dict get $wave time] \
            [dict get $wave [string tolower "v([node out $output])"]] $half $bounds]
    }
    set delays {}
    set misses {}
    foreach edge [dict get $plan edges] {
        set k [dict get $edge index]
        set to [dict get $edge to]
        set reasons {}
        foreach output $outputs {
            set value [dict get $values $to $output]
            set level [dict get $measures [string tolower end_${k}_$output]]
            if {$raw ? ![raw_right $level $value $threshold [dict get $plan swing] $vdd]
                    : ![right $level $value $vdd $band]} {
                lappend reasons "$output ends at [format %.3f $level] V"
                continue
            }
            if {$output ni [dict get $edge changing]} {
                continue
            }
            set crossing [lindex [dict get $crossings $output] $k]
            set direction [expr {[timed_value $plan $value] ? "rise" : "fall"}]
            if {$crossing eq "" || [lindex $crossing 1] ne $direction} {
                lappend reasons "$output does not $direction through 50% within its period"
                continue
            }
            set delay [expr {[lindex $crossing 0] - 1e-9 * [dict get $edge start]}]
            lappend delays [dict create index $k from [dict get $edge from] to $to output $output \
                direction $direction delay $delay]
        }
        if {[llength $reasons]} {
            lappend misses [dict create index $k from [dict get $edge from] to $to reasons $reasons]
        }
    }
    set worst ""
    foreach delay $delays {
        if {$worst eq "" || [dict get $delay delay] > [dict get $worst delay]} {
            set worst $delay
        }
    }

    # energy in the window after each edge, less the window's end current;
    # creep is what subtracting the period's end current would add; none
    # without a window
    set energies {}
    foreach edge [expr {$window > 0 ? [dict get $plan edges] : {}}] {
        set k [dict get $edge index]
        set row [dict create index $k from [dict get $edge from] to [dict get $edge to]]
        foreach {name supplies} {energy {c d} load_energy {l}} {
            set total 0.0
            foreach supply $supplies {
                set charge [dict get $measures q${supply}_$k]
                set current [dict get $measures w${supply}_$k]
                set total [expr {$total - $vdd * ($charge - $current * $window)}]
            }
            dict set row $name $total
        }
        set creep 0.0
        foreach supply {c d} {
            set creep [expr {$creep + $vdd * $window * ([dict get $measures i${supply}_$k] - [dict get $measures w${supply}_$k])}]
        }
        dict set row creep $creep
        # A raw cell's restoring inverter can draw more at the window's end
        # than through it, while a degraded level creeps towards its
        # threshold, so only a restored cell's energy must be positive.
        if {!$raw && [dict get $row energy] < 0} {
            fail "transition $k, [dict get $edge from] to [dict get $edge to]: a switching energy of [format %.3f [expr {1e15 * [dict get $row energy]}]] fJ is below zero"
        }
        lappend energies $row
    }

    # static power at the end of every period, cell and drivers
    set statics {}
    set by_vector [dict create]
    set k 0
    foreach vector $vectors {
        set power [expr {-$vdd * ([dict get $measures ic_$k] + [dict get $measures id_$k])}]
        lappend statics [dict create period $k vector $vector power $power \
            cell_current [expr {-[dict get $measures ic_$k]}]]
        dict lappend by_vector $vector $power
        incr k
    }
    set static_vectors [dict create]
    dict for {vector powers} $by_vector {
        dict set static_vectors $vector [mean $powers]
    }

    set rate [expr {1.0 / (1e-9 * [dict get $plan period])}]
    set static [mean [dict values $static_vectors]]
    set result [dict create levels $levels high $high low $low ops [dict get $log ops] \
        threshold $threshold margins $margins nodes $nodes \
        delays $delays worst $worst misses $misses energies $energies \
        statics $statics static_vectors $static_vectors static $static rate $rate \
        settles [settle_times $plan $wave $vdd]]
    if {$window > 0} {
        set switching [mean [lmap row $energies {dict get $row energy}]]
        set average [expr {$switching * $rate + $static}]
        dict set result switching $switching
        dict set result load_energy [mean [lmap row $energies {dict get $row load_energy}]]
        dict set result creep [mean [lmap row $energies {dict get $row creep}]]
        dict set result creep_max [tcl::mathfunc::max {*}[lmap row $energies {dict get $row creep}]]
        dict set result average $average
        if {$worst ne ""} {
            dict set result pdp [expr {$average * [dict get $worst delay]}]
        }
    }
    return $result
}

# SETTLING
# For each transition and output, the time from the input edge to the last
# exit from the band of 1% of VDD about the output's rail, found by linear
# interpolation; 0 for an output that never leaves it, "" for one that is
# outside it at the period's end.
proc study::settle_times {plan wave vdd {band 0.01}} {
    set times [dict get $wave time]
    set values [dict get $plan values]
    set ends [dict get $plan ends]
    set result {}
    foreach output [dict get $plan outputs] {
        set trace [dict get $wave [string tolower "v([node out $output])"]]
        set i 0
        set count [llength $times]
        foreach edge [dict get $plan edges] {
            set k [dict get $edge index]
            set start [expr {1e-9 * [dict get $edge time]}]
            set stop [expr {1e-9 * [lindex $ends $k]}]
            set rail [expr {[timed_value $plan [dict get $values [dict get $edge to] $output]] * $vdd}]
            set limit [expr {$band * $vdd}]
            while {$i < $count && [lindex $times $i] < $start} {
                incr i
            }
            set settle 0.0
            set j $i
            set outside 0
            while {$j < $count && [lindex $times $j] <= $stop} {
                set v [lindex $trace $j]
                set off [expr {abs($v - $rail) > $limit}]
                if {$off} {
                    set outside 1
                } elseif {$outside} {
                    # last exit so far: between sample j-1 (outside) and j (inside)
                    set t0 [lindex $times [expr {$j - 1}]]
                    set v0 [lindex $trace [expr {$j - 1}]]
                    set t1 [lindex $times $j]
                    set edge_level [expr {$v0 > $rail ? $rail + $limit : $rail - $limit}]
                    set t [expr {$v == $v0 ? $t1 : $t0 + ($edge_level - $v0) * ($t1 - $t0) / ($v - $v0)}]
                    set settle [expr {$t - $start}]
                    set outside 0
                }
                incr j
            }
            if {$outside} {
                set settle ""
            }
            lappend result [dict create index $k from [dict get $edge from] to [dict get $edge to] \
                output $output settle $settle]
        }
    }
    return $result
}

proc study::mean {values} {
    if {[llength $values] == 0} {
        fail "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
