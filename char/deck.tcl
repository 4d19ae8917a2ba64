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
# window later; the settled check catches a window that is too short.
proc char::points {slews loads corner drive} {
    set points {}
    set scale [expr {[dict get [corner_info $corner] process] eq "ss" ? 1.6 : 1.0}]  ;# ss load slope over tt's
    foreach slew $slews {
        foreach load $loads {
            set full [expr {$slew / 0.6}]  ;# whole ramp of a 20% to 80% slew
            set half [expr {1.0 + 3.0 * $full + 50.0 * $load * $scale / $drive}]  ;# ns; 50 ns/pF is about 8 RC at drive 1
            lappend points [dict create slew $slew load $load full $full half [format %.4g $half]]
        }
    }
    return $points
}

proc char::t1 {} {
    return 0.1
}

# Stop time half a picosecond off the step grid: a stop on the grid made
# ngspice abort with 'Timestep too small' at the last step.
proc char::stop {half} {
    return [format %.4f [expr {[t1] + 2.0 * $half + 0.0005}]]
}

# every output loaded alike
proc char::arc_deck {cell corner ports input outputs side points netlist} {
    variable library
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
    foreach {vector key unit} {slews slew n loads load p halves half n} {
        append deck "compose $vector values [lmap p $points {format %se-%d [dict get $p $key] [expr {$unit eq "n" ? 9 : 12}]}]\n"
    }
    append deck "compose stops values [lmap p $points {format %se-9 [stop [dict get $p half]]}]\n"
    append deck "let k = 0\n"
    append deck "while k < [llength $points]\n"
    foreach {vector param} {slews slew loads load halves half} {
        append deck "  let value = $vector\[k\]\n  alterparam $param = \$&value\n"
    }
    append deck "  reset\n"
    append deck "  let value = stops\[k\]\n"
    append deck "  tran 1p \$&value 0 $library(max_step)\n"
    append deck "  wrdata point_{\$&k}.dat v($in) [join [lmap output $outputs {string cat v( [node $output] )}]] i(vdd) i(vin)\n"
    append deck "  echo \"char: point \$&k done\"\n"
    append deck "  let k = k + 1\nend\n.endc\n.end\n"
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
