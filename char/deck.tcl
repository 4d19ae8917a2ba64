namespace eval char {}

# NETLIST
proc char::subckt_ports {path cell} {
    set text [read_text $path "char: no extracted netlist $path; run signoff extract signoff/hv.toml first"]
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "char: $path holds no subcircuit $cell"
}

# Ports both ways: a port that is no pin of the cell would float in a deck.
proc char::check_ports {cell netlist ports pins} {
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
}

proc char::node {pin} {
    return "pin_[string tolower $pin]"
}

# instance, side inputs on a rail
proc char::instance {cell ports levels} {
    set line "X1"
    foreach port $ports {
        switch -- $port {
            VDD {append line " vdd"}
            VSS {append line " vss"}
            default {
                if {[dict exists $levels $port]} {
                    append line " [dict get $levels $port]"
                } else {
                    append line " [node $port]"
                }
            }
        }
    }
    return "$line $cell"
}

# The kit's path is resolved here, because ngspice expands no variable in .lib.
proc char::models {corner} {
    variable library
    set info [corner_info $corner]
    set path [file join [kit_root] libs.tech ngspice models $library(models)]
    if {![file readable $path]} {
        error "char: no model file $path"
    }
    return ".lib \"$path\" mos_[dict get $info process]"
}

proc char::kit_root {} {
    variable library
    if {$library(kit) ne "ihp-sg13g2"} {
        error "char: kit '$library(kit)' is not ihp-sg13g2"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "char: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $library(kit)]
    if {![file isdirectory $root]} {
        error "char: no kit $library(kit) under $::env(PDK_ROOT)"
    }
    return $root
}

# ARC DECK
# Points row by row, slew slowest. The input rises at t1 and falls half a
# window later; the settled check catches a window that is too short. STEP
# is a fixed maximum step in ps for every point, or empty for each point's
# own.
proc char::points {slews loads corner info {step ""}} {
    set points {}
    set drive [dict get $info drive]
    set scale [expr {[dict get [corner_info $corner] process] eq "ss" ? 1.6 : 1.0}]  ;# ss load slope over tt's
    foreach slew $slews {
        foreach load $loads {
            set full [expr {$slew / 0.6}]  ;# whole ramp of a 20% to 80% slew
            set half [expr {1.0 + 3.0 * $full + 50.0 * $load * $scale / $drive}]  ;# ns; 50 ns/pF is about 8 RC at drive 1
            set own [expr {$step eq "" ? [point_step $slew $load $info] : $step}]
            lappend points [dict create slew $slew load $load full $full half [format %.4g $half] step $own]
        }
    }
    return $points
}

# Least expected 20% to 80% output edge in ps: the load at the cell's drive,
# and the input slew where the output stage follows the input.
proc char::least_edge {slew load info} {
    variable library
    foreach key {drive stages} {
        if {![dict exists $info $key]} {
            error "char: the cell's description gives no $key"
        }
    }
    set edge [expr {$library(edge_slope) * 1000.0 * $load / [dict get $info drive]}]
    if {[dict get $info stages] == 1} {
        set edge [expr {max($edge, $library(slew_share) * 1000.0 * $slew)}]
    }
    return $edge
}

# Maximum step of a point in whole ps, a share of its least expected edge
# and never below the floor. Whole ps keep it on the grid of the 1 ps guard
# run, off which every edge lies.
proc char::point_step {slew load info} {
    variable library
    set step [expr {int(floor($library(step_share) * [least_edge $slew $load $info]))}]
    return [expr {max($library(min_step), $step)}]
}

proc char::t1 {} {
    return 0.10025
}

# Every edge lies at least 0.25 ps off the whole-ps grid that all steps
# share, and the stop time 0.5 ps: an edge on the grid made ngspice abort with
# 'Timestep too small', and so did a stop 0.25 ps short of it in 1 ps runs.
# Windows are whole ps, and the ramp is 0 or 1/3 ps off.
proc char::stop {half} {
    return [format %.5f [expr {[t1] + 2.0 * $half + 0.00025}]]
}

# every output loaded alike
proc char::arc_deck {cell corner ports input outputs side points netlist} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set levels [dict create]
    dict for {pin value} $side {
        dict set levels $pin [expr {$value ? "vdd" : "vss"}]
    }
    set first [lindex $points 0]
    set in [node $input]

    set deck "* $cell $input to [join $outputs {, }], $corner\n"
    append deck ".param vdd=$vdd slew=[dict get $first slew]n load=[dict get $first load]p half=[dict get $first half]n\n"
    append deck ".param full={slew/0.6} t1=[t1]n\n"
    append deck ".temp [dict get $info temp]\n"
    append deck "[models $corner]\n"
    append deck ".include \"$netlist\"\n"
    append deck "VDD vdd 0 {vdd}\nVSS vss 0 0\n"
    append deck "VIN $in 0 pwl(0 0 {t1} 0 {t1+full} {vdd} {t1+half} {vdd} {t1+half+full} 0)\n"
    append deck "[instance $cell $ports $levels]\n"
    foreach output $outputs {
        append deck "CLOAD_$output [node $output] 0 {load}\n"
    }

    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    set nodes [concat v($in) [lmap output $outputs {string cat v( [node $output] )}] i(vdd) i(vin)]
    set k 0
    foreach point $points {
        append deck "alterparam slew = [dict get $point slew]e-9\n"
        append deck "alterparam load = [dict get $point load]e-12\n"
        append deck "alterparam half = [dict get $point half]e-9\n"
        append deck "reset\n"
        append deck "tran 1p [stop [dict get $point half]]e-9 0 [dict get $point step]e-12\n"
        append deck "wrdata point_$k.dat [join $nodes]\n"
        append deck "echo \"char: point $k done\"\n"
        incr k
    }
    append deck ".endc\n.end\n"
    return $deck
}

# LEAKAGE DECK
proc char::leakage_deck {cell corner ports inputs outputs netlist} {
    set info [corner_info $corner]
    set vdd [dict get $info vdd]
    set deck "* $cell leakage, $corner\n"
    append deck ".param vdd=$vdd"
    foreach input $inputs {
        append deck " level_[string tolower $input]=0"
    }
    append deck "\n.temp [dict get $info temp]\n"
    append deck "[models $corner]\n"
    append deck ".include \"$netlist\"\n"
    append deck "VDD vdd 0 {vdd}\nVSS vss 0 0\n"
    foreach input $inputs {
        append deck "V[string toupper $input] [node $input] 0 {level_[string tolower $input]}\n"
    }
    append deck "[instance $cell $ports {}]\n"

    append deck ".control\n"
    set index 0
    foreach state [states $inputs] {
        dict for {pin value} $state {
            append deck "alterparam level_[string tolower $pin] = [expr {$value ? $vdd : 0}]\n"
        }
        append deck "reset\nop\nlet current = vdd#branch\n"
        set line "char: state $index current \$&current"
        foreach output $outputs {
            append deck "let out_[string tolower $output] = v([node $output])\n"
            append line " $output \$&out_[string tolower $output]"
        }
        append deck "echo \"$line\"\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}
