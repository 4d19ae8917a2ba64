namespace eval char {}

# A finite number; Tcl's own test also takes nan and inf.
proc char::is_number {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

# WAVEFORMS
# wrdata with wr_singlescale and wr_vecnames: a header of vector names, then
# one row a time step
proc char::read_waveforms {path expected} {
    set lines [split [string trim [read_text $path "char: no waveform file $path"]] \n]
    if {[llength $lines] < 3} {
        error "char: $path holds [llength $lines] lines, too few for a transient"
    }

    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    set wanted [string tolower [concat time $expected]]
    if {$names ne $wanted} {
        error "char: $path has vectors '$names', expected '$wanted'"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }

    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "char: $path line $number: [llength $fields] fields, expected $columns"
        }
        foreach name $names value $fields {
            if {![is_number $value]} {
                error "char: $path line $number: '$value' is not a number"
            }
            dict lappend data $name [expr {double($value)}]
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "char: $path line $number: time runs backwards"
        }
        set previous $time
    }
    return $data
}

# CROSSINGS
# A sample that sits exactly on the level counts as the crossing, once.
proc char::crossings {times values level direction from to} {
    if {$direction ni {rise fall}} {
        error "char: direction '$direction' is not rise or fall"
    }
    set result {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 < $from || $t0 > $to} {
            continue
        }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        if {$direction eq "fall"} {
            set v0 [expr {-$v0}]
            set v1 [expr {-$v1}]
        }
        if {!($v0 < 0 && $v1 >= 0)} {
            continue
        }
        set t [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        if {$t >= $from && $t <= $to} {
            lappend result $t
        }
    }
    return $result
}

proc char::last_crossing {times values level direction from to what} {
    set found [crossings $times $values $level $direction $from $to]
    if {[llength $found] == 0} {
        error "char: $what does not $direction through [format %.4g $level] V between [format %.4g $from] and [format %.4g $to] s"
    }
    return [lindex $found end]
}

proc char::first_crossing {times values level direction from to what} {
    set found [crossings $times $values $level $direction $from $to]
    if {[llength $found] == 0} {
        error "char: $what does not $direction through [format %.4g $level] V between [format %.4g $from] and [format %.4g $to] s"
    }
    return [lindex $found 0]
}

# linear interpolation
proc char::value_at {times values t} {
    set count [llength $times]
    if {$count == 0 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "char: time $t lies outside the waveform"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# trapezoidal integral
proc char::integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "char: integral window $from to $to lies outside the waveform"
    }
    set sum 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [value_at [list $t0 $t1] [lrange $values [expr {$i - 1}] $i] $a]
        set vb [value_at [list $t0 $t1] [lrange $values [expr {$i - 1}] $i] $b]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

# Mean current over the last tenth of a window. The trapezoidal rule leaves
# the supply current ringing by step, so a single sample is no static figure.
proc char::tail_current {times values from to} {
    set start [expr {$to - 0.1 * ($to - $from)}]
    return [expr {[integral $times $values $start $to] / ($to - $start)}]
}

# EDGES
# delay to the output's last 50% crossing, slew around it
proc char::edge {wave input output in_direction out_direction vdd from to} {
    set times [dict get $wave time]
    set vin [dict get $wave $input]
    set vout [dict get $wave $output]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    set t_in [first_crossing $times $vin $half $in_direction $from $to "input $input"]
    set t_out [last_crossing $times $vout $half $out_direction $from $to "output $output"]
    if {$out_direction eq "rise"} {
        set t_first [last_crossing $times $vout $low rise $from $t_out "output $output"]
        set t_second [first_crossing $times $vout $high rise $t_out $to "output $output"]
    } else {
        set t_first [last_crossing $times $vout $high fall $from $t_out "output $output"]
        set t_second [first_crossing $times $vout $low fall $t_out $to "output $output"]
    }
    return [dict create delay [expr {$t_out - $t_in}] slew [expr {$t_second - $t_first}]]
}

# within 1% of the rail at the window's end
proc char::settled {wave output target vdd to what} {
    set times [dict get $wave time]
    set v [value_at $times [dict get $wave $output] $to]
    if {abs($v - $target) > 0.01 * $vdd} {
        error "char: $what: $output reads [format %.4f $v] V at [format %.4g $to] s, not within 1% of [format %.2f $target] V"
    }
    return $v
}

# TABLES
# A table entry agrees with a 1 ps run within 1% of it or 1 ps, whichever is
# larger; the bound in ns.
proc char::agreement_bound {against} {
    variable library
    return [expr {max($library(guard_share) * abs($against), $library(guard_floor))}]
}

proc char::worst_table {tables} {
    if {[llength $tables] == 0} {
        error "char: no table to take the worst of"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "char: tables of unequal shape"
        }
        set merged {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "char: tables of unequal shape"
            }
            lappend merged [lmap a $row b $other {expr {max($a, $b)}}]
        }
        set result $merged
    }
    return $result
}

# greatest entry and its place
proc char::table_max {table} {
    set best ""
    set where {}
    set i 0
    foreach row $table {
        set j 0
        foreach value $row {
            if {$best eq "" || $value > $best} {
                set best $value
                set where [list $i $j]
            }
            incr j
        }
        incr i
    }
    if {$best eq ""} {
        error "char: empty table"
    }
    return [list $best {*}$where]
}
