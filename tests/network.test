package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study search network.tcl]
source [file join $root tests helpers.tcl]
set adder $study::network::adder

# XOR OF TWO INPUTS
# With the rails as inputs H and L, X = A ? N : B and N = B ? L : H give
# X = A ^ B on every vector.
set xor [dict create inputs {A B H L} nodes {X N} vectors {0010 0110 1010 1110} \
    right {apply {{vector levels} {
        lassign [split $vector ""] a b
        expr {[dict get $levels X] == ($a ^ $b)}
    }}}]

test network-xor-1 {the enumerator reports the known XOR network right, among every network it tried} -body {
    set search [study::network::search $xor]
    set right [lmap tie [dict get $search ties] {lindex $tie 0}]
    list [dict get $search tried] [dict get $search fewest] [expr {"X=A?N:B N=B?L:H" in $right}]
} -result {15625 0 1}

test network-xor-2 {the enumerator and the one-network evaluator agree on every XOR network} -body {
    set search [study::network::search $xor]
    set expected {}
    foreach x [study::network::choices $xor X] {
        foreach n [study::network::choices $xor N] {
            if {![llength [study::network::missed $xor [list $x $n]]]} {
                lappend expected [study::network::describe $xor [list $x $n]]
            }
        }
    }
    list [expr {[lsort $expected] eq [lsort [lmap tie [dict get $search ties] {lindex $tie 0}]]}] \
        [expr {[llength $expected] > 0}]
} -result {1 1}

# ADDER
test network-miss-1 {a network that misses exactly one vector names it} -body {
    study::network::missed $adder [study::network::parse $adder {X=A?A:CI XN=A?CI:M M=CI?A:B}]
} -result 101

test network-miss-2 {the whole search: none right, 56 networks tie at one missed vector, and the one-network evaluator gives each the same} -body {
    set search [study::network::search $adder]
    set ties [dict get $search ties]
    set again [lmap tie $ties {
        expr {[study::network::missed $adder [study::network::parse $adder [lindex $tie 0]]] eq [lindex $tie 1]}
    }]
    list [dict get $search tried] [dict get $search fewest] [llength $ties] [lsort -unique $again] \
        [lsort -unique [lmap tie $ties {llength [lindex $tie 1]}]]
} -result {1953125 1 56 1 1}

test network-levels-1 {a loop of nodes with no input floats; a floating select gives its data's level only where they agree} -body {
    set network [study::network::parse $adder {X=A?M:B XN=X?B:CI M=A?X:CI}]
    lmap vector {100 101 000} {
        set levels [study::network::levels $adder $network $vector]
        lmap node {X XN M} {dict get $levels $node}
    }
} -result {{2 0 2} {2 2 2} {0 0 0}}

# DESCRIPTION
proc parse_error {text} {
    global adder
    list [catch {study::network::parse $adder $text} message] $message
}

test network-parse-1 {a description reads back as the same text, in any order of its terms} -body {
    list [study::network::describe $adder [study::network::parse $adder {M=CI?A:B X=A?CI:B XN=CI?A:M}]]
} -result {{X=A?CI:B XN=CI?A:M M=CI?A:B}}

test network-parse-2 {an unknown node or source fails} -body {
    list [parse_error {X=A?CI:B XN=CI?A:M Y=CI?A:B}] [parse_error {X=A?CI:C XN=CI?A:M M=CI?A:B}]
} -result {{1 {network: 'Y=CI?A:B': Y is no multiplexer node (X, XN, M)}} {1 {network: 'X=A?CI:C': C is no input or node (A, B, CI, X, XN, M)}}}

test network-parse-3 {a node that selects or passes itself fails} -body {
    list [parse_error {X=X?CI:B XN=CI?A:M M=CI?A:B}] [parse_error {X=A?CI:B XN=CI?XN:M M=CI?A:B}]
} -result {{1 {network: 'X=X?CI:B': X selects itself}} {1 {network: 'XN=CI?XN:M': XN passes its own node}}}

test network-parse-4 {a missing or repeated multiplexer fails} -body {
    list [parse_error {X=A?CI:B XN=CI?A:M}] [parse_error {X=A?CI:B XN=CI?A:M M=CI?A:B X=B?A:CI}]
} -result {{1 {network: 'X=A?CI:B XN=CI?A:M' has no multiplexer for M}} {1 {network: 'X=A?CI:B XN=CI?A:M M=CI?A:B X=B?A:CI' gives the multiplexer of X twice}}}

test network-parse-5 {wrong syntax fails} -body {
    list [parse_error {X=A?CI XN=CI?A:M M=CI?A:B}] [parse_error {X=A?CI:B, XN=CI?A:M M=CI?A:B}] [parse_error {X = A?CI:B}]
} -result {{1 {network: 'X=A?CI' is not a multiplexer NODE=SELECT?ONE:ZERO}} {1 {network: 'X=A?CI:B,' is not a multiplexer NODE=SELECT?ONE:ZERO}} {1 {network: 'X' is not a multiplexer NODE=SELECT?ONE:ZERO}}}

# NETLIST
test network-netlist-1 {ten devices, the inner nodes lower case, each multiplexer an NMOS to ONE and a PMOS to ZERO} -body {
    set text [study::network::netlist $adder [study::network::parse $adder {X=A?A:CI XN=A?CI:M M=CI?A:B}]]
    set path [makeFile $text mux_netlist.spice]
    list [study::transistors $path] [char::subckt_ports $path fa_mux10_raw] \
        [regexp -all -inline -line {^X[NP]2 .*$} $text] [regexp -all -inline -line {^X[NP]5 .*$} $text]
} -result {10 {A B CI S CO VDD VSS} {{XN2 xn A CI VSS sg13_hv_nmos w=1.0u l=0.45u ng=1} {XP2 xn A m VDD sg13_hv_pmos w=1.6u l=0.4u ng=1}} {{XN5 CO x B VSS sg13_hv_nmos w=1.0u l=0.45u ng=1} {XP5 CO x A VDD sg13_hv_pmos w=1.6u l=0.4u ng=1}}}

test network-plan-1 {every tied network runs at tt, ss and ff with its corner's supply and temperature, no energy window and a folder of its own} -body {
    set folder [makeDirectory device_plan]
    set planned [study::network::device_plan $adder {{X=A?A:CI XN=A?CI:M M=CI?A:B} {X=A?B:CI XN=A?CI:M M=CI?A:B}} $folder]
    set rows [lmap item $planned {
        lassign $item description corner run
        lassign $run topology vectors options
        list $corner [dict get $options vdd] [dict get $options temp] [dict get $options window] \
            [dict get $topology band] [dict get $topology swing] [llength $vectors] [file tail [dict get $options folder]]
    }]
    list $rows [lsort [glob -tails -directory [file join $folder netlist] *]] \
        [string match "* X=A?B:CI XN=A?CI:M M=CI?A:B;*" [read_file [file join $folder netlist mux_02.spice]]]
} -result {{{tt 3.3 25 0 raw 5 57 mux_01_tt} {ss 3.0 125 0 raw 5 57 mux_01_ss} {ff 3.6 -40 0 raw 5 57 mux_01_ff} {tt 3.3 25 0 raw 5 57 mux_02_tt} {ss 3.0 125 0 raw 5 57 mux_02_ss} {ff 3.6 -40 0 raw 5 57 mux_02_ff}} {mux_01.spice mux_02.spice} 1}

# CORNER RESULT
test network-corner-1 {a margin a hair under the swing is missed, one on it is right, and a missed transition misses its vector} -body {
    set figures [dict create misses {{index 4 from 000 to 110 reasons {{CO ends at 2.070 V}}}} \
        margins {000 {margin 5.0 period 0 output S} 001 {margin 4.999 period 1 output CO} 110 {margin 30.0 period 4 output S}}]
    set result [study::network::corner_result $figures 5]
    list [dict get $result missed] [dict get $result low]
} -result {{001 110} 001}

test network-corner-2 {figures with no margins, as a library cell's, fail} -body {
    list [catch {study::network::corner_result [dict create misses {} margins {}] 5} message] $message
} -result {1 {network: the figures hold no margins; only a raw cell's run has them}}

# RANKING
# made-up results of one network at each corner: MISSED at every corner,
# every other vector of the eight at margin LEAST or above
proc made_up {missed least {corners {tt ss ff}}} {
    set result [dict create]
    foreach corner $corners {
        set margins [dict create]
        foreach vector {000 001 010 011 100 101 110 111} {
            dict set margins $vector [expr {$vector in $missed ? -20.0 : $least + 10.0}]
        }
        dict set margins 011 [expr {"011" in $missed ? -20.0 : $least}]
        dict set result $corner [dict create missed $missed low $missed margins $margins]
    }
    return $result
}

proc ranked {results} {
    lmap row [study::network::rank $results {tt ss ff}] {dict get $row description}
}

test network-rank-1 {fewer missed vectors win, in either order, over a larger margin} -body {
    set fewer [made_up {101} 8.0]
    set more [made_up {010 101} 20.0]
    list [ranked [dict create one $fewer two $more]] [ranked [dict create two $more one $fewer]]
} -result {{one two} {one two}}

test network-rank-2 {a vector missed at one corner only counts once, and leaves the least margin at every corner} -body {
    set one [made_up {101} 8.0]
    dict set one ss missed {010 101}
    dict set one ss margins 010 -5.0
    set two [made_up {101} 6.0]
    set row [lindex [study::network::rank [dict create one $one two $two] {tt ss ff}] 1]
    list [ranked [dict create one $one two $two]] [dict get $row description] [dict get $row union] [dict get $row least]
} -result {{two one} one {010 101} 8.0}

test network-rank-3 {with equal misses the larger least margin wins, in either order} -body {
    set larger [made_up {101} 12.5]
    set smaller [made_up {101} 12.4]
    list [ranked [dict create a $smaller b $larger]] [ranked [dict create b $larger a $smaller]]
} -result {{b a} {b a}}

test network-rank-4 {the least margin is the least over the corners, in either order} -body {
    set early [made_up {101} 12.0]
    dict set early tt margins 011 7.0
    set late [made_up {101} 12.0]
    dict set late ff margins 011 7.5
    list [ranked [dict create early $early late $late]] [ranked [dict create late $late early $early]]
} -result {{late early} {late early}}

test network-rank-5 {equal misses and margins fall to the description} -body {
    ranked [dict create {X=CI?A:B} [made_up {101} 9.0] {X=A?CI:B} [made_up {101} 9.0]]
} -result {X=A?CI:B X=CI?A:B}

test network-rank-6 {a network with no result at one corner fails} -body {
    list [catch {study::network::rank [dict create one [made_up {101} 8.0] two [made_up {101} 8.0 {tt ss}]] {tt ss ff}} message] $message
} -result {1 {network: two has no result at ff}}

test network-rank-7 {a corner result without a vector's margin, or with a garbled one, fails} -body {
    set short [made_up {101} 8.0]
    dict unset short ss margins 110
    set garbled [made_up {101} 8.0]
    dict set garbled ff margins 110 high
    list [catch {study::network::rank [dict create short $short] {tt ss ff}} message] $message \
        [catch {study::network::rank [dict create garbled $garbled] {tt ss ff}} message] $message
} -result {1 {network: short at ss has no margin for 110} 1 {network: garbled at ff: margin 'high' of 110 is no number}}

test network-rank-8 {the printout lists each corner's missed vectors in rank order, a lone vector as such, and names the first as the pick} -body {
    set results [dict create two [made_up {010 101} 20.0] one [made_up {010} 8.0]]
    set lines [study::network::device_lines [study::network::rank $results {tt ss ff}] $results {} {tt ss ff}]
    list [lsearch -all -inline $lines { [12]  *}] [lsearch -inline $lines {    tt *}] [lindex $lines end] \
        [lsearch $lines "NOT RANKED"]
} -result {{{ 1  one  missed 1, least margin 8.00} { 2  two  missed 2, least margin 20.00}} {    tt  missed 010                             level 010} {pick: one} -1}

test network-rank-9 {a network with a refused run is listed apart with the bench's message, and with none ranked there is no pick} -body {
    global root
    set results [dict create one [made_up {010} 8.0]]
    set refused [dict create three [dict create tt "char: $root/build/study/network/run/mux_03_tt: ngspice reports 'Warning: source stepping failed'"]]
    set lines [study::network::device_lines [study::network::rank $results {tt ss ff}] $results $refused {tt ss ff}]
    list [lrange $lines [lsearch $lines "NOT RANKED"] end] \
        [catch {study::network::device_lines {} {} $refused {tt ss ff}} message] $message
} -result {{{NOT RANKED} {networks with a run that the bench refused, and its message} {three  tt  char: build/study/network/run/mux_03_tt: ngspice reports 'Warning: source stepping failed'} {} {pick: one}} 1 {network: no tied network has a result at every corner}}

# MAIN
test network-main-1 {a flag without its value, an unknown flag or no job count fails} -body {
    lmap arguments {{--jobs} {--fast} {--jobs 0 --ideal}} {
        list [catch {study::network::main $arguments} message] $message
    }
} -result {{1 {network: usage: tclsh study/search/network.tcl [--jobs N] [--out FILE] [--ideal]}} {1 {network: usage: tclsh study/search/network.tcl [--jobs N] [--out FILE] [--ideal]}} {1 {network: --jobs '0' is not a positive count}}}

test network-main-2 {the ideal half alone names its generator, commit and machine first, and writes its file whole} -body {
    set out [file join [temporaryDirectory] ideal.txt]
    set lines [study::network::main [list --ideal --out $out]]
    list [regexp {^# generated by study/search/network.tcl at [0-9a-f]{7}.* on an \d+-core .*, ideal switches only: [0-9.]+ CPU s of tclsh$} [lindex $lines 0]] \
        [expr {[read_file $out] eq "[join $lines \n]\n"}] [file exists $out.part] \
        [lsearch -inline $lines {networks tried:*}] [lsearch -inline $lines {right on all*}] [lsearch -inline $lines {fewest*}] \
        [lsearch -inline $lines {X=A?M:CI XN=A?CI:A M=CI?B:A *}]
} -cleanup {
    file delete $out
} -result {1 1 0 {networks tried: 1953125} {right on all 8 vectors: none} {fewest missed vectors: 1, by 56 networks} {X=A?M:CI XN=A?CI:A M=CI?B:A    010}}

cleanupTests
