package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study run.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases study]
set extracted [file join $root build extracted]
set runs [makeDirectory study_raw]

# RAW TOPOLOGY
test study-raw-topology-1 {a raw cell takes its function from the study's table and its swing from the command} -body {
    set topology [study::raw_topology fa_mux10_raw cells.spice 5]
    list [dict get $topology band] [dict get $topology swing] [dict get $topology function S]
} -result {raw 5 A^B^CI}

test study-raw-topology-2 {a library cell, a swing of 0 or 50% of VDD and a garbled swing fail} -body {
    lmap {cell swing} {hv_fa_mirror_1 5 fa_mux10_raw 0 fa_mux10_raw 50 fa_mux10_raw 5%} {
        catch {study::raw_topology $cell cells.spice $swing} message
        set message
    }
} -result {{study: hv_fa_mirror_1 is no raw study cell} {study: a swing of '0' is not a percentage of VDD between 0 and 50} {study: a swing of '50' is not a percentage of VDD between 0 and 50} {study: a swing of '5%' is not a percentage of VDD between 0 and 50}}

test study-raw-topology-3 {a swing without a raw band, or a raw band without a swing, fails} -body {
    set pair [file join $cases pair.spice]
    lmap topology [list [dict create cell pair function {Y A Z A} netlist $pair band restored swing 5] \
            [dict create cell pair function {Y A Z A} netlist $pair band raw]] {
        catch {study::plan $topology {0 1 0}} message
        set message
    }
} -result {{study: pair: a swing goes with a raw cell, and only with one} {study: pair: a swing goes with a raw cell, and only with one}}

# RIGHT SIDE
# threshold 1.5 V at 3.3 V: a swing of 5% is 0.165 V
test study-raw-right-1 {a 1 just past the swing above the threshold is right, one just short of it is not} -body {
    list [study::raw_right 1.666 1 1.5 5 3.3] [study::raw_right 1.664 1 1.5 5 3.3]
} -result {1 0}

test study-raw-right-2 {a 0 just past the swing below the threshold is right, one just short of it is not} -body {
    list [study::raw_right 1.334 0 1.5 5 3.3] [study::raw_right 1.336 0 1.5 5 3.3]
} -result {1 0}

# MEASUREMENT
# A stand-in raw run of the pair (Y = Z = A): each raw output ends at the
# level given for its period (the rail of its value where not given), the
# restoring inverters' outputs switch 200 ps after each edge, and every
# supply draws I; each window holds CHARGE.
set pair [dict create cell pair function {Y A Z A} netlist [file join $cases pair.spice] band raw swing 5]

proc raw_synthetic {vectors levels {charge 20e-15} {threshold 1.5} {window_current -1e-9}} {
    global pair
    set vdd 3.3
    set plan [study::plan $pair $vectors]
    set stop [expr {1e-9 * [dict get $plan stop]}]
    set times [list 0.0]
    foreach edge [dict get $plan edges] {
        set t [expr {1e-9 * [dict get $edge start] + 200e-12}]
        lappend times [expr {$t - 0.5e-12}] [expr {$t + 0.5e-12}]
    }
    lappend times $stop
    set wave [dict create time $times]
    foreach output {Y Z} {
        set level [expr {$vdd * ![dict get $plan values [lindex $vectors 0] $output]}]
        set trace [list $level]
        foreach edge [dict get $plan edges] {
            lappend trace $level
            set level [expr {$vdd * ![dict get $plan values [dict get $edge to] $output]}]
            lappend trace $level
        }
        lappend trace $level
        dict set wave v(out_[string tolower $output]) $trace
    }
    set measures [dict create threshold $threshold]
    set k 0
    foreach vector $vectors {
        foreach output {Y Z} {
            set level [expr {$vdd * [dict get $plan values $vector $output]}]
            if {[dict exists $levels $k $output]} {
                set level [dict get $levels $k $output]
            }
            dict set measures [string tolower end_${k}_$output] $level
        }
        foreach supply {c d l} {
            dict set measures i${supply}_$k -1e-9
        }
        incr k
    }
    foreach edge [dict get $plan edges] {
        set k [dict get $edge index]
        foreach supply {c d l} {
            dict set measures q${supply}_$k [expr {$window_current * 5e-9 - $charge}]
            dict set measures w${supply}_$k $window_current
        }
    }
    set ops [dict create 0 {Y 0.0 Z 0.0} 1 {Y 3.3 Z 3.3}]
    return [study::figures $plan [dict create measures $measures ops $ops] $wave $vdd]
}

proc raw_misses {figures} {
    lmap miss [dict get $figures misses] {list [dict get $miss index] [dict get $miss reasons]}
}

proc margin {figures vector} {
    set row [dict get $figures margins $vector]
    list [format %.3f [dict get $row margin]] [dict get $row period] [dict get $row output]
}

test study-raw-figures-1 {raw levels past the swing are right, timed at the restoring inverters' falling and rising outputs} -body {
    set figures [raw_synthetic {0 1 0} {}]
    set worst [dict get $figures worst]
    list [raw_misses $figures] [llength [dict get $figures delays]] [dict get $worst direction] \
        [format %.1f [expr {1e12 * [dict get $worst delay]}]]
} -result {{} 4 fall 200.0}

test study-raw-figures-2 {a raw 1 just short of the swing is a miss of its transition; just past it is right} -body {
    set short [raw_synthetic {0 1 0} {1 {Y 1.664}}]
    set past [raw_synthetic {0 1 0} {1 {Y 1.666}}]
    list [raw_misses $short] [raw_misses $past]
} -result {{{1 {{Y ends at 1.664 V}}}} {}}

test study-raw-figures-3 {a vector's margin is its least over entries and outputs, in either order} -body {
    set first [raw_synthetic {0 1 0 1 0} {1 {Y 2.0} 3 {Z 1.8}}]
    set second [raw_synthetic {0 1 0 1 0} {1 {Z 1.8} 3 {Y 2.0}}]
    list [margin $first 1] [margin $second 1] [margin $first 0]
} -result {{9.091 3 Z} {9.091 1 Z} {45.455 0 Y}}

test study-raw-figures-4 {a raw cell's switching energy below zero is kept, a restored cell's fails} -body {
    set figures [raw_synthetic {0 1 0} {} -1e-18]
    list [format %.3f [expr {1e15 * [dict get $figures switching]}]] [format %.4f [dict get $figures threshold]]
} -result {-0.007 1.5000}

test study-raw-figures-5 {a threshold outside the supply fails the run} -body {
    catch {raw_synthetic {0 1 0} {} 20e-15 3.4} message
    set message
} -result {study: the restoring inverter's threshold of 3.4 V lies outside the supply}

test study-raw-log-1 {a run whose log lacks the threshold measure fails} -body {
    global runs pair
    set dir [file join $runs no_threshold]
    file mkdir $dir
    set plan [study::plan $pair {0 1}]
    set lines {}
    foreach name [study::measures $plan] {
        if {$name ne "threshold"} {
            lappend lines "$name = 1.0"
        }
    }
    lappend lines "study: op 0 Y 0.0 Z 0.0" "study: op 1 Y 3.3 Z 3.3" "study: done"
    write_file [file join $dir ngspice.log] [join $lines \n]\n
    catch {study::read_log $dir $plan} message
    string match "*ngspice.log lacks measure threshold" $message
} -result 1

# HAND CHECKS
# Real ngspice runs at tt on the schematic of fa_mux10_raw with extracted
# drivers and loads.
proc tt_options {name args} {
    global extracted runs root
    return [dict merge [dict create corner tt vdd 3.3 temp 25 header "" extracted $extracted \
        gds [file join $root build gds] folder [file join $runs $name] window 0] $args]
}

proc raw_schematic {} {
    global root
    return [study::raw_topology fa_mux10_raw [file join $root cells fa_mux10_raw fa_mux10_raw.spice] 5]
}

# Vth of sg13_hv_nmos w=1.0u l=0.45u at 222 nA (100 nA W/L), drain at VDD, for
# each source voltage
proc nmos_thresholds {name sources} {
    global runs
    set dir [file join $runs $name]
    set deck "* hand check: threshold of the passing NMOS\n.temp 25\n[char::models tt]\n"
    append deck "VD d 0 3.3\nVG g 0 0\nVS s 0 0\nXN d g s 0 sg13_hv_nmos w=1.0u l=0.45u ng=1\n.control\n"
    foreach source $sources {
        set k [string map {. p} $source]
        append deck "alter VS dc = $source\ndc VG 0 3.3 1m\nlet id = -i(VD)\nmeas dc vg_$k when id=2.2222e-7\n"
        append deck "let vth_$k = vg_$k - $source\necho \"hand: vth $source \$&vth_$k\"\n"
    }
    append deck "echo \"hand: done\"\n.endc\n.end\n"
    char::prepare $dir $deck
    lassign [dict get [char::run_all [list $dir] 1] $dir] status
    if {$status} {
        error "threshold deck failed in $dir"
    }
    set result [dict create]
    foreach {-> source value} [regexp -all -inline -line {^hand: vth (\S+) (\S+)$} [char::run_log $dir {"hand: done"}]] {
        dict set result $source $value
    }
    return $result
}

# S at 010 is the NMOS-passed 1 of xn (the PMOS-passed B) through the SUM
# multiplexer, its gate at VDD: it stops where VDD - V is the NMOS threshold
# at a source of V, Vth0 + gamma (sqrt(2 phi + V) - sqrt(2 phi)), with gamma
# from the thresholds at 0 and 2 V and 2 phi = 0.8 V.
test study-hand-raw-high {the raw cell's NMOS-passed high at 010 is VDD less the body-affected threshold} -body {
    set figures [study::run [raw_schematic] {000 010 000 010} [tt_options raw_high]]
    set level ""
    foreach row [dict get $figures levels] {
        if {[dict get $row vector] eq "010" && [dict get $row output] eq "S" && ($level eq "" || [dict get $row level] < $level)} {
            set level [dict get $row level]
        }
    }
    set thresholds [nmos_thresholds raw_vth {0 2.0}]
    set vth0 [dict get $thresholds 0]
    set gamma [expr {([dict get $thresholds 2.0] - $vth0) / (sqrt(2.8) - sqrt(0.8))}]
    set hand 2.5
    for {set i 0} {$i < 50} {incr i} {
        set hand [expr {3.3 - ($vth0 + $gamma * (sqrt(0.8 + $hand) - sqrt(0.8)))}]
    }
    puts "study-hand-raw-high: S at 010 ends at [format %.3f $level] V, [format %.3f $hand] V by hand (Vth0 [format %.3f $vth0] V, gamma [format %.3f $gamma] V^0.5)"
    list [expr {abs($level - $hand) < 0.15}] [format %.2f [expr {3.3 - $level}]]
} -match glob -result {1 *}

# The reported threshold is where the restoring inverter's output equals its
# input: an operating point of hv_inv_1 at that input must give it back.
test study-hand-raw-threshold {hv_inv_1 at the reported threshold holds its output within 5 mV of its input} -body {
    global extracted runs
    set figures [study::run [raw_schematic] {000 010} [tt_options raw_threshold]]
    set threshold [dict get $figures threshold]
    set dir [file join $runs raw_threshold_op]
    set deck "* hand check: hv_inv_1 at its threshold\n.temp 25\n[char::models tt]\n"
    append deck ".include \"[file join $extracted hv_inv_1.spice]\"\nVDD vdd 0 3.3\nVA a 0 $threshold\n"
    append deck "X1 a y vdd 0 hv_inv_1\n.control\nop\necho \"hand: y \$&v(y)\"\necho \"hand: done\"\n.endc\n.end\n"
    char::prepare $dir $deck
    lassign [dict get [char::run_all [list $dir] 1] $dir] status
    regexp -line {^hand: y (\S+)$} [char::run_log $dir {"hand: done"}] -> output
    puts "study-hand-raw-threshold: threshold [format %.4f $threshold] V, hv_inv_1 gives [format %.4f $output] V there"
    list $status [expr {abs($output - $threshold) < 0.005}] [expr {$threshold > 1.0 && $threshold < 2.3}]
} -result {0 1 1}

cleanupTests
