# Stand-in for ngspice in the study tests. It reads a deck that
# study/bench.tcl wrote and answers as an ideal cell would: each output takes
# the cell's function 200 ps after the 50% point of the ramp that changed
# it, with a 20 ps linear edge. Every supply draws a steady 0.1 uA, and each
# energy window holds 50 fC more. STANDIN_MODE spoils the run: missing (no
# waveform), truncated (log and waveform stop half-way), failed (a failed
# measure), exit (a non-zero status), wrdata (ngspice's words for a wrdata
# that can't open its file, and no waveform) or pwl (ngspice's warning for
# PWL time points out of order). STANDIN_ENV names a file for the PDK
# variable that the run saw. A probe deck gets the drain current of
# STANDIN_PROBE.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study bench.tcl]

set mode [expr {[info exists env(STANDIN_MODE)] ? $env(STANDIN_MODE) : "normal"}]
set handle [open [lindex $argv end]]
set text [read $handle]
close $handle
if {[info exists env(STANDIN_ENV)]} {
    set record [open $env(STANDIN_ENV) w]
    puts $record "PDK=[expr {[info exists env(PDK)] ? $env(PDK) : ""}]"
    close $record
}

proc seconds {text} {
    if {[string index $text end] eq "n"} {
        return [expr {1e-9 * [string range $text 0 end-1]}]
    }
    return [expr {double($text)}]
}

# PROBE: STANDIN_PROBE gives the drain current, or "none" for no line
if {[regexp {^\* study probe: } $text]} {
    set current [expr {[info exists env(STANDIN_PROBE)] ? $env(STANDIN_PROBE) : 391.242}]
    if {$current ne "none"} {
        puts "study: probe id_ua $current"
    }
    puts "study: done"
    exit [expr {$mode eq "exit"}]
}

# DECK
regexp {^\* study bench: (\S+),} $text -> cell
regexp -line {^VDRV vdd_drv 0 (\S+)$} $text -> vdd
regexp -line {^tran \S+ (\S+) } $text -> stop
set stop [seconds $stop]
# a raw cell's outputs and its restoring inverters' opposite outputs
set raw [dict exists $study::raw_cells $cell]
set function [expr {$raw ? [dict get $study::raw_cells $cell] : [dict get [char::cell_info $cell] function]}]
regexp -line {^XDUT (.*) \S+$} $text -> nodes
set inputs {}
foreach node $nodes {
    if {[regexp {^in_(\S+)$} $node -> pin]} {
        lappend inputs [string toupper $pin]
    }
}

# input events at each ramp's 50% point
set initial [dict create]
set events {}
foreach {-> pin points} [regexp -all -inline -line {^VRAMP_\S+ ramp_(\S+) 0 dc 0 pwl\((.*)\)$} $text] {
    set pin [string toupper $pin]
    set points [lmap value $points {seconds $value}]
    dict set initial $pin [expr {[lindex $points 1] > 0}]
    foreach {t0 v0 t1 v1} [lrange $points 2 end] {
        lappend events [list [expr {0.5 * ($t0 + $t1)}] $pin [expr {$v1 > $v0}]]
    }
}
set events [lsort -real -index 0 $events]

# OUTPUT WAVEFORMS as breakpoints
set waves [dict create]
dict for {output expression} $function {
    set state $initial
    set level [char::evaluate $expression $state]
    set points [list 0.0 [expr {$level * $vdd}]]
    foreach event $events {
        lassign $event t pin bit
        dict set state $pin $bit
        set next [char::evaluate $expression $state]
        if {$next != $level} {
            lappend points [expr {$t + 190e-12}] [expr {$level * $vdd}] [expr {$t + 210e-12}] [expr {$next * $vdd}]
            set level $next
        }
    }
    lappend points $stop [expr {$level * $vdd}]
    if {$raw} {
        dict set waves raw_[string tolower $output] $points
        dict set waves out_[string tolower $output] [lmap {t v} $points {list $t [expr {$vdd - $v}]}]
        dict set waves out_[string tolower $output] [concat {*}[dict get $waves out_[string tolower $output]]]
    } else {
        dict set waves out_[string tolower $output] $points
    }
}

proc value_at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t >= $t0 && $t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "standin: $t lies outside the waveform"
}

# LOG
set lines {}
set count 0
foreach line [split $text \n] {
    if {[regexp {^echo "study: op (\S+)(.*)"$} $line -> vector rest]} {
        set state [dict create]
        foreach pin $inputs bit [split $vector ""] {
            dict set state $pin $bit
        }
        set reply "study: op $vector"
        foreach {output reference} $rest {
            append reply " $output [expr {$vdd * [char::evaluate [dict get $function $output] $state]}]"
        }
        lappend lines $reply
    } elseif {[regexp {^meas tran (\S+) find v\(((?:out|raw)_\S+)\) at=(\S+)$} $line -> name node at]} {
        lappend lines "$name                =  [value_at [dict get $waves $node] [seconds $at]]"
    } elseif {[regexp {^meas dc threshold when } $line]} {
        lappend lines "threshold           =  1.500000e+00"
    } elseif {[regexp {^meas tran (\S+) avg i\(\S+\) from=\S+ to=\S+$} $line -> name]} {
        lappend lines "$name                =  -1.000000e-07 from=  x to=  y"
    } elseif {[regexp {^meas tran (\S+) integ i\(\S+\) from=(\S+) to=(\S+)$} $line -> name from to]} {
        lappend lines "$name                =  [expr {-1e-7 * ([seconds $to] - [seconds $from]) - 50e-15}] from=  $from to=  $to"
    } else {
        continue
    }
    if {[incr count] == 40 && $mode eq "failed"} {
        lset lines end "Error: measure  [lindex $line 2]  find(AT) : out of interval"
        lappend lines " $line failed!"
    }
}

# WAVEFORM FILE
set end $stop
if {$mode eq "truncated"} {
    set end [expr {0.5 * $stop}]
    set lines [lrange $lines 0 [expr {[llength $lines] / 2}]]
} else {
    lappend lines "study: done"
}
if {$mode eq "pwl"} {
    set lines [linsert $lines 0 "Warning : voltage source vramp_a has non-increasing PWL time points."]
}
if {$mode eq "wrdata"} {
    set lines [linsert $lines end-1 "outputs.dat: Is a directory"]
}
if {$mode ni {missing wrdata}} {
    regexp -line {^wrdata outputs.dat (.*)$} $text -> vectors
    set names [lmap vector $vectors {regexp -inline {out_[^)]+} $vector}]
    set times {}
    foreach name $names {
        foreach {t v} [dict get $waves $name] {
            if {$t <= $end} {
                lappend times $t
            }
        }
    }
    set handle [open outputs.dat w]
    puts $handle "time $vectors"
    foreach t [lsort -real -unique $times] {
        puts $handle "$t [join [lmap name $names {value_at [dict get $waves $name] $t}]]"
    }
    close $handle
}

puts [join $lines \n]
if {$mode eq "exit"} {
    exit 1
}
