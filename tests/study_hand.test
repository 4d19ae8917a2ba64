package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study study.tcl]
source [file join $root char liberty.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases study]
set extracted [file join $root build extracted]
set runs [makeDirectory study_hand]

# HAND CHECKS
# Real ngspice runs of the study bench at tt on signoff's extraction, each
# against a hand calculation or a second simulation.
proc case_topology {cell file function} {
    global cases
    return [dict create cell $cell function $function netlist [file join $cases $file] band restored]
}

proc tt_run {name topology vectors args} {
    global extracted runs root
    set options [dict create corner tt vdd 3.3 temp 25 header "" extracted $extracted \
        gds [file join $root build gds] folder [file join $runs $name]]
    return [study::run $topology $vectors [dict merge $options $args]]
}

proc fj {figures key} {
    return [expr {1e15 * [dict get $figures $key]}]
}

proc worst_ps {figures} {
    return [expr {1e12 * [dict get [dict get $figures worst] delay]}]
}

# Two rising output edges in four transitions put C V^2 / 2 a transition on
# the supplies, 544.5 fJ for 100 fF at 3.3 V.
test study-hand-energy {an hv_inv_1 chain on 100 fF draws C V^2 / 2 a transition more than without it} -body {
    set with [tt_run chain_c [case_topology inv_chain_c inv_chain.spice {Y A}] {0 1 0 1 0}]
    set without [tt_run chain [case_topology inv_chain inv_chain.spice {Y A}] {0 1 0 1 0}]
    set hand [expr {0.5 * 100e-15 * 3.3 * 3.3 * 1e15}]
    set difference [expr {[fj $with switching] - [fj $without switching]}]
    puts "study-hand-energy: [format %.1f $difference] fJ a transition more with 100 fF, [format %.1f $hand] fJ by hand"
    list [format %.1f $hand] [expr {abs($difference - $hand) / $hand < 0.03}] [format %.0f $difference]
} -match glob -result {544.5 1 *}

test study-hand-period-adder {the mirror adder's switching energy at 10 ns and 20 ns agrees within 5%} -body {
    global full
    set vectors [lrange [study::read_sequence [file join $cases sequence.txt] 3] 0 12]
    set adder [study::library_topology hv_fa_mirror_1 $extracted]
    set short [tt_run adder_10 $adder $vectors]
    set long [tt_run adder_20 $adder $vectors period 20.0]
    set ratio [expr {[fj $long switching] / [fj $short switching]}]
    puts "study-hand-period-adder: [format %.1f [fj $short switching]] fJ at 10 ns, [format %.1f [fj $long switching]] fJ at 20 ns"
    list [expr {abs($ratio - 1.0) < 0.05}] [format %.3f $ratio]
} -match glob -result {1 *}

# The passed 0 sits near 1.2 V and the restoring inverter's current creeps
# down through the period; subtracting the current at the period's end would
# move the figure with the period.
test study-hand-period-pmos {a PMOS passing a 0 into hv_inv_1 gives the same switching energy at 10 ns and 20 ns, its creep apart} -body {
    set topology [case_topology pmos_pass pmos_pass.spice {Y !A}]
    set short [tt_run pmos_10 $topology {0 1 0 1 0}]
    set long [tt_run pmos_20 $topology {0 1 0 1 0} period 20.0]
    set ratio [expr {[fj $long switching] / [fj $short switching]}]
    set with_creep [expr {([fj $long switching] + [fj $long creep]) / ([fj $short switching] + [fj $short creep])}]
    puts "study-hand-period-pmos: [format %.1f [fj $short switching]] fJ at 10 ns, [format %.1f [fj $long switching]] fJ at 20 ns; creep [format %.1f [fj $short creep]] and [format %.1f [fj $long creep]] fJ"
    list [expr {abs($ratio - 1.0) < 0.05}] [expr {abs($with_creep - 1.0) > 0.05}] \
        [expr {[fj $short static] > 10.0}] [format %.3f $ratio] [format %.3f $with_creep]
} -match glob -result {1 1 1 *}

# Period 0 starts from the DC point of 000, so its static power is the
# leakage of the cell and its three drivers, which the characteriser found
# with operating points of its own.
proc leakage {library cell when} {
    set group [lsearch -inline -index 2 [char::groups [lindex $library 3] cell] [list $cell]]
    foreach item [char::groups [lindex $group 3] leakage_power] {
        if {[char::attribute [lindex $item 3] when] eq $when} {
            return [char::attribute [lindex $item 3] value]
        }
    }
    error "no leakage of $cell when $when"
}

test study-hand-static {the static power of a period that starts at the DC point equals the Liberty's leakage} -body {
    global root
    set adder [study::library_topology hv_fa_mirror_1 $extracted]
    set figures [tt_run static_000 $adder {000 001}]
    set study [expr {1e12 * [dict get [lindex [dict get $figures statics] 0] power]}]
    set library [char::read_liberty [file join $root lib hv_tt_3p30V_25C.lib]]
    set liberty [expr {[leakage $library hv_fa_mirror_1 !A&!B&!CI] + 3 * [leakage $library hv_buf_2 !A]}]
    puts "study-hand-static: [format %.3f $study] pW at the end of period 0, [format %.3f $liberty] pW in the Liberty"
    list [expr {abs($study - $liberty) / $liberty < 0.05}] [format %.2f $study] [format %.2f $liberty]
} -match glob -result {1 * *}

# The hand deck starts from the DC point of 001 as the two-vector study run
# does, and reads its crossings with .meas at a 5 ps step.
test study-hand-delay {one adder transition timed by the study and by a hand-written deck} -body {
    global runs
    set adder [study::library_topology hv_fa_mirror_1 $extracted]
    set study [tt_run delay_001_011 $adder {001 011}]
    set worst [dict get $study worst]

    set dir [file join $runs hand_delay]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set deck [string map [list @MODELS@ $models @EXTRACTED@ $extracted] [read_file [file join $cases hand_delay_tt.sp]]]
    char::prepare $dir $deck
    set here [pwd]
    cd $dir
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$status || ![regexp -line {^delay_fall\s*=\s*(\S+)} $log -> hand] || ![string is double -strict $hand]} {
        error "hand deck failed: $log"
    }
    set hand [expr {1e12 * $hand}]
    puts "study-hand-delay: 001 to 011, S falls [format %.1f [worst_ps $study]] ps in the study, [format %.1f $hand] ps in the hand deck"
    list [dict get $worst output] [dict get $worst direction] [expr {abs([worst_ps $study] - $hand) < 3.0}] \
        [format %.1f [worst_ps $study]] [format %.1f $hand]
} -match glob -result {S fall 1 * *}

test study-hand-slow-edge {a 1 ns driver ramp in place of 0.1 ns raises the delay figure} -body {
    set adder [study::library_topology hv_fa_mirror_1 $extracted]
    set fast [tt_run edge_fast $adder {001 011}]
    set slow [tt_run edge_slow $adder {001 011} ramp 1.0]
    puts "study-hand-slow-edge: [format %.1f [worst_ps $fast]] ps with a 0.1 ns ramp, [format %.1f [worst_ps $slow]] ps with 1 ns"
    list [expr {[worst_ps $slow] > [worst_ps $fast] + 20.0}] [format %.1f [worst_ps $fast]] [format %.1f [worst_ps $slow]]
} -match glob -result {1 * *}

test study-hand-never {an NMOS-passed 1 that never crosses half of VDD is a miss in every transition, never dropped} -body {
    set figures [tt_run never [case_topology nmos_pass nmos_pass.spice {Y A}] {0 1 0 1 0}]
    list [lmap miss [dict get $figures misses] {list [dict get $miss from] [dict get $miss to]}] \
        [dict get $figures worst] [llength [dict get $figures delays]] \
        [lsearch -all -inline -glob [study::signoff_lines $figures 3.3] delay*]
} -result {{{0 1} {1 0} {0 1} {1 0}} {} 0 {}}

cleanupTests
