# Stand-in for ngspice in the characteriser tests. It reads a deck that
# char/deck.tcl wrote and writes what ngspice would for an ideal inverter on
# each output: 50% crossing 150 ps after the input's, 120 ps output slew (20% to
# 80%), 10 fC drawn from VDD beyond the load on each rising output edge, and
# 5 fF on the input. Currents are triangles, so that a trapezoidal integral
# over the samples is exact. STANDIN_MODE spoils point 3: missing, truncated, stuck,
# error (an ngspice measure error in the log) or exit (a non-zero status).
# STANDIN_GUARD spoils the run in a folder named guard: missing (no
# waveform), abort (ngspice's timestep abort, the waveform cut short, exit 0),
# garbled (a value that is no number), slow (a delay 2 ps longer) or exit.

set mode [expr {[info exists env(STANDIN_MODE)] ? $env(STANDIN_MODE) : "normal"}]
set deck [lindex $argv end]
set handle [open $deck]
set text [read $handle]
close $handle

regexp {\.param vdd=(\S+)} $text -> vdd
set delay 150e-12
set guard [expr {[file tail [pwd]] eq "guard" && [info exists env(STANDIN_GUARD)] ? $env(STANDIN_GUARD) : ""}]
if {$guard eq "slow"} {
    set delay [expr {$delay + 2e-12}]
}
set slew_out 120e-12
set charge 10e-15
set input_cap 5e-15

# LEAKAGE
if {[regexp {leakage} [lindex [split $text \n] 0]]} {
    set level 0.0
    foreach line [split $text \n] {
        regexp {^alterparam level_\S+ = (\S+)} $line -> level
        if {[regexp {^echo "char: state (\d+) current \S+ (.*)"$} $line -> index rest]} {
            set text "char: state $index current -1e-13"
            foreach {output value} $rest {
                append text " $output [expr {$vdd - $level}]"
            }
            puts $text
        }
    }
    exit 0
}

# ARC TABLE
# one alterparam set, tran and wrdata a point
set slews {}
set loads {}
set halves {}
set stops {}
foreach line [split $text \n] {
    if {[regexp {^alterparam (slew|load|half) = (\S+)$} $line -> name value]} {
        set $name $value
    } elseif {[regexp {^tran \S+ (\S+) 0 \S+$} $line -> stop]} {
        lappend slews $slew
        lappend loads $load
        lappend halves $half
        lappend stops $stop
    } elseif {[regexp {^wrdata \S+ ((?:v\(pin_\w+\) )+)i\(vdd\) i\(vin\)$} $line -> nodes]} {
        set outs [lassign [regexp -all -inline {pin_\w+} $nodes] in]
    }
}

# Piecewise-linear value at t
proc pwl {points t} {
    foreach {t0 v0} [lrange $points 0 1] break
    if {$t <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

regexp {t1=(\S+)n} $text -> t1
set t1 [expr {$t1 * 1e-9}]
puts "char: PDK=[expr {[info exists env(PDK)] ? $env(PDK) : ""}]"
foreach slew $slews load $loads half $halves stop $stops k [lsearch -all $slews *] {
    if {($mode eq "missing" && $k == 3) || $guard eq "missing"} {
        puts "char: point $k done"
        continue
    }
    set full [expr {$slew / 0.6}]
    set out_full [expr {$slew_out / 0.6}]
    set rise_in [list 0 0 $t1 0 [expr {$t1 + $full}] $vdd [expr {$t1 + $half}] $vdd [expr {$t1 + $half + $full}] 0]
    set fall_at [expr {$t1 + $full / 2 + $delay - $out_full / 2}]
    set rise_at [expr {$t1 + $half + $full / 2 + $delay - $out_full / 2}]
    set output [list 0 $vdd $fall_at $vdd [expr {$fall_at + $out_full}] 0 $rise_at 0 [expr {$rise_at + $out_full}] $vdd]
    if {$mode eq "stuck" && $k == 3} {
        set output [list 0 $vdd]
    }
    set peak [expr {-2.0 * [llength $outs] * ($load * $vdd + $charge) / $out_full}]
    set supply [list 0 0 $rise_at 0 [expr {$rise_at + $out_full / 2}] $peak [expr {$rise_at + $out_full}] 0]
    set drive [expr {2.0 * $input_cap * $vdd / $full}]
    set source [list 0 0 $t1 0 [expr {$t1 + $full / 2}] [expr {-$drive}] [expr {$t1 + $full}] 0 \
        [expr {$t1 + $half}] 0 [expr {$t1 + $half + $full / 2}] $drive [expr {$t1 + $half + $full}] 0]

    set times {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    foreach points [list $rise_in $output $supply $source] {
        foreach {t v} $points {
            lappend times $t
        }
    }
    lappend times $stop
    set times [lsort -real -unique [lmap t $times {expr {$t <= $stop ? $t : $stop}}]]
    if {($mode eq "truncated" && $k == 3) || $guard eq "abort"} {
        set times [lrange $times 0 [expr {[llength $times] / 2}]]
    }
    if {$guard eq "abort"} {
        puts "doAnalyses: TRAN:  Timestep too small; time = [lindex $times end], timestep = 1.25e-22: trouble with node \"$in\""
        puts "tran simulation(s) aborted"
    }

    set handle [open point_$k.dat w]
    set header [list time v($in)]
    foreach out $outs {
        lappend header v($out)
    }
    puts $handle [join [lmap name [concat $header i(vdd) i(vin)] {format %-15s $name}]]
    foreach t $times {
        set row [list [pwl $rise_in $t]]
        foreach out $outs {
            lappend row [pwl $output $t]
        }
        lappend row [pwl $supply $t] [pwl $source $t]
        set line " [join [lmap value [concat $t $row] {format %.8e $value}] {  }] "
        if {$guard eq "garbled" && $t > $stop / 2} {
            set line [regsub {^(\s*\S+\s+)\S+} $line {\1nan}]
        }
        puts $handle $line
    }
    close $handle
    if {$mode eq "error" && $k == 3} {
        puts "Error: measure  tpd  (TRIG) : out of interval"
    }
    puts "char: point $k done"
}
exit [expr {$mode eq "exit" || $guard eq "exit"}]
