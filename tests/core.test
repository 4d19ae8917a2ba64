package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root study search core.tcl]
source [file join $root tests helpers.tcl]

set candidates [study::core::candidates]
set r18 "cn=inv(c) x=mux(a,cn,c) xn=mux(a,c,cn) sum=mux(b,xn,x) carry=tg(x,b,a)"
set full [study::read_sequence [file join $root tests cases study sequence.txt] 3]

proc by_description {text} {
    global candidates
    set text [study::core::describe [study::core::parse $text]]
    foreach candidate $candidates {
        if {[dict get $candidate description] eq $text} {
            return $candidate
        }
    }
    error "no candidate $text"
}

proc parse_error {text} {
    list [catch {study::core::parse $text} message] $message
}

# CANDIDATES
test core-list-1 {84 candidates, named in order of device count, and each description reads back as itself} -body {
    set names [lmap candidate $candidates {dict get $candidate name}]
    set counts [lmap candidate $candidates {dict get $candidate count}]
    set same 1
    foreach candidate $candidates {
        set text [dict get $candidate description]
        if {[study::core::describe [study::core::parse $text]] ne $text} {
            set same 0
        }
    }
    list [llength $candidates] [lindex $names 0] [lindex $names end] [expr {$counts eq [lsort -integer $counts]}] \
        [llength [lsort -unique [lmap candidate $candidates {dict get $candidate description}]]] $same
} -result {84 core_01 core_84 1 84 1}

test core-list-2 {the list holds R18's core at 22 devices, and candidates right with ideal switches} -body {
    set core [by_description $r18]
    set right [lmap candidate $candidates {expr {[dict get $candidate ideal problem] eq "" ? 1 : [continue]}}]
    list [dict get $core count] [dict get $core ideal problem] [expr {[llength $right] > 0}]
} -result {22 {} 1}

test core-list-3 {device counts: every form of each node, 20 to 32, as many in each netlist as its count} -body {
    set counts [dict create]
    set agree 1
    set dir [makeDirectory netlists]
    foreach candidate $candidates {
        dict incr counts [dict get $candidate count]
        set path [file join $dir [dict get $candidate name].spice]
        study::core::write_netlist $path $candidate
        if {[study::transistors $path] != [dict get $candidate count] ||
                [char::subckt_ports $path [dict get $candidate name]] ne {A B CI S CO VDD VSS}} {
            set agree 0
        }
    }
    list [lsort -integer -stride 2 $counts] $agree
} -result {{20 6 21 8 22 7 23 4 24 16 25 8 26 13 27 4 28 11 30 6 32 1} 1}

test core-list-4 {keepers only on the input of a regenerating inverter, never on sum or carry, and never two regenerating inverters} -body {
    set kept [dict create]
    set both 0
    foreach candidate $candidates {
        set nodes [dict get $candidate nodes]
        if {[dict get $nodes x kind] eq "inv" && [dict get $nodes xn kind] eq "inv"} {
            incr both
        }
        dict for {name node} $nodes {
            if {[llength [dict get $node keepers]]} {
                dict lappend kept $name [join [dict get $node keepers] ""]/[dict get $node keeper_gate]
            }
        }
    }
    list $both [lsort -unique [dict get $kept x]] [lsort -unique [dict get $kept xn]] [lsort [dict keys $kept]]
} -result {0 {n/xn p/xn pn/xn} {n/x p/x pn/x} {x xn}}

test core-list-5 {every candidate has the inverter on c, and an or bn exactly where a transmission gate selects by a or b} -body {
    set wrong {}
    foreach candidate $candidates {
        set nodes [dict get $candidate nodes]
        set by_a [expr {[dict get $nodes x kind] eq "tg" || [dict get $nodes xn kind] eq "tg"}]
        set by_b [expr {[dict get $nodes sum kind] eq "tg"}]
        if {[dict get $nodes cn arguments] ne "c" || $by_a != [dict exists $nodes an] || $by_b != [dict exists $nodes bn]} {
            lappend wrong [dict get $candidate name]
        }
    }
    set wrong
} -result {}

# NETLIST
test core-netlist-1 {R18's core: two-transistor multiplexers with the NMOS from D1, the carry's transmission gates selected by x and xn} -body {
    set core [by_description $r18]
    set text [study::core::netlist [dict get $core name] $r18 [dict get $core devices]]
    lmap pattern {
        {^XX_N x ia cn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1$}
        {^XX_P x ia ic VDD sg13_hv_pmos w=1.6u l=0.4u ng=1$}
        {^XSUM_N sum ib xn VSS sg13_hv_nmos w=1.0u l=0.45u ng=1$}
        {^XCARRY_N1 carry x ib VSS sg13_hv_nmos}
        {^XCARRY_P1 carry xn ib VDD sg13_hv_pmos}
        {^XCARRY_N0 carry xn ia VSS sg13_hv_nmos}
        {^XCARRY_P0 carry x ia VDD sg13_hv_pmos}
        {^XIA_N ia A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1$}
        {^XS_P S sum VDD VDD sg13_hv_pmos w=1.6u l=0.4u ng=1$}
    } {regexp -line $pattern $text}
} -result {1 1 1 1 1 1 1 1 1}

test core-netlist-2 {keepers are weak and gated by the regenerating inverter: a PMOS from VDD and an NMOS to VSS} -body {
    set core [by_description "cn=inv(c) x=mux(a,cn,c)+kpn xn=inv(x) sum=tg(b,xn,x) carry=tg(x,b,a) bn=inv(b)"]
    set text [study::core::netlist [dict get $core name] [dict get $core description] [dict get $core devices]]
    list [regexp -all -inline -line {^X\S+_K.*$} $text] [dict get $core count] [dict get $core probes]
} -result {{{XX_KP x xn VDD VDD sg13_hv_pmos w=0.3u l=1.0u ng=1} {XX_KN x xn VSS VSS sg13_hv_nmos w=0.3u l=1.0u ng=1}} 28 {ia ib ic cn bn x xn sum carry}}

# IDEAL SWITCHES
test core-ideal-1 {R18's core has every node at a rail and gives S and CO at all eight vectors} -body {
    set ideal [dict get [by_description $r18] ideal]
    lmap node {ia ib ic cn x xn sum carry S CO} {study::core::vector_bits [dict get $ideal values] $node}
} -result {11110000 11001100 10101010 01010101 01011010 10100101 10010110 11101000 01101001 00010111}

test core-ideal-2 {a made-up wrong network, X from the wrong data, fails at its first wrong vector} -body {
    set candidate [study::core::candidate wrong "cn=inv(c) x=mux(a,c,cn) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"]
    dict get $candidate ideal problem
} -result {vector 000: S is 1, wanted 0}

test core-ideal-3 {a transmission gate whose complement select is no complement fights} -body {
    set candidate [study::core::candidate wrong "cn=inv(c) an=inv(b) x=tg(a,cn,c) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"]
    dict get $candidate ideal problem
} -result {vector 010: x fights (X)}

test core-ideal-4 {a transmission gate or a keeper changes no node value} -body {
    set plain [dict get [by_description "cn=inv(c) x=mux(a,cn,c) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"] ideal]
    set kept [dict get [by_description "cn=inv(c) x=mux(a,cn,c)+kpn xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"] ideal]
    set gates [dict get [by_description "cn=inv(c) x=mux(a,cn,c) xn=inv(x) sum=mux(b,xn,x) carry=tg(x,b,a)"] ideal]
    list [expr {$plain eq $kept}] [expr {$plain eq $gates}] [dict get $plain problem]
} -result {1 1 {}}

test core-ideal-5 {a node that only a keeper drives takes the keeper's value; a strong driver overrides it} -body {
    set devices {
        {XP pmos y g VDD strong pass}
        {XK nmos y k VSS weak keeper}
    }
    set values [dict create VDD 1 VSS 0 g 1 k 1]
    set weak [study::core::switch_value $devices $values]
    dict set values g 0
    set strong [study::core::switch_value $devices $values]
    dict set values k 0
    dict set values g 1
    list $weak $strong [study::core::switch_value $devices $values]
} -result {0 1 Z}

test core-ideal-6 {a gate at X leaves a node alone where on and off agree, and at X where they differ} -body {
    set values [dict create VDD 1 VSS 0 g X k 1]
    set same [study::core::switch_value {{XA nmos y k VSS strong pass} {XB nmos y g VSS strong pass}} $values]
    list $same [study::core::switch_value {{XA nmos y k VSS strong pass} {XB nmos y g VDD strong pass}} $values]
} -result {0 X}

# DESCRIPTION
test core-parse-1 {fields in any order read as one description} -body {
    study::core::describe [study::core::parse "carry=tg(x,b,a) sum=mux(b,xn,x) xn=mux(a,c,cn) x=mux(a,cn,c) cn=inv(c)"]
} -result $r18

test core-parse-2 {garbled fields fail, each naming what is wrong} -body {
    lmap text {
        ""
        "cn=inv(c) x=mux(a,cn xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=and(a,cn,c) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn,q) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn,c)+kq xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) X=mux(a,cn,c) xn=inv(X) sum=mux(b,xn,X) carry=mux(X,b,a)"
    } {lindex [parse_error $text] 1}
} -result {{core: the description is empty} {core: 'x=mux(a,cn' is not NODE=inv(IN), NODE=mux(SELECT,D1,D0) or NODE=tg(SELECT,D1,D0)} {core: 'x=and(a,cn,c)': 'and' is no kind of stage (inv, mux or tg)} {core: 'x=mux(a,cn)': mux takes 3 node names, not 2} {core: x: 'q' is neither a core input (a, b, c) nor a node of the description} {core: 'x=mux(a,cn,c)+kq': '+kq' is no keeper (+kp, +kn or +kpn)} {core: 'X=mux(a,cn,c)': 'X' is no node name (a lower-case letter, then letters or digits)}}

test core-parse-3 {a network that the netlist cannot hold fails: a node made twice, a core input or a pin made, no sum, a loop} -body {
    lmap text {
        "cn=inv(c) x=mux(a,cn,c) x=mux(a,c,cn) sum=mux(b,x,x) carry=mux(x,b,a)"
        "a=inv(c) x=mux(a,c,c) sum=mux(b,x,x) carry=mux(x,b,a)"
        "s=inv(c) x=mux(a,s,c) sum=mux(b,x,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn,c) xn=inv(x) carry=mux(x,b,a)"
        "cn=inv(c) x=inv(xn) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
    } {lindex [parse_error $text] 1}
} -result {{core: node x is made twice} {core: 'a=inv(c)': a is a core input, made by its input inverter} {core: 's=inv(c)': s is a pin or input node of the netlist} {core: the description makes no sum node} {core: nodes x, xn form a loop}}

test core-parse-4 {a transmission gate without its complement select, or a keeper with no inverter to gate it or on a transmission gate, fails} -body {
    lmap text {
        "cn=inv(c) x=mux(a,cn,c) xn=inv(x) sum=tg(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn,c)+kp xn=mux(a,c,cn) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) an=inv(a) x=tg(a,cn,c)+kp xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"
        "cn=inv(c) x=mux(a,cn,c) xn=inv(x) sum=mux(b,xn,x)+kn carry=mux(x,b,a)"
    } {lindex [parse_error $text] 1}
} -result {{core: sum: its transmission gates need bn, the complement of b, which the description does not make} {core: x: a keeper needs an inverter of the description that reads x} {core: 'x=tg(a,cn,c)+kp': only a node made by a two-transistor multiplexer takes a keeper} {core: sum: a keeper needs an inverter of the description that reads sum}}

# CRITERIA
# Made-up figures of R18's core: every level at the rail of its ideal value,
# the cell's current 10 nA, at the periods of the full sequence.
proc made_up {vectors {vdd 3.3}} {
    global r18
    set candidate [by_description $r18]
    set values [dict get $candidate ideal values]
    set levels {}
    set nodes {}
    set statics {}
    set period 0
    foreach vector $vectors {
        foreach output {S CO} {
            lappend levels [dict create period $period vector $vector output $output \
                level [expr {$vdd * [dict get $values $vector $output]}]]
        }
        foreach probe [dict get $candidate probes] {
            lappend nodes [dict create period $period vector $vector node $probe \
                level [expr {$vdd * [dict get $values $vector $probe]}]]
        }
        lappend statics [dict create period $period vector $vector power 0.0 cell_current 1e-8]
        incr period
    }
    return [dict create levels $levels nodes $nodes statics $statics cpu 1.0 misses {} \
        worst [dict create delay 5e-10]]
}

# one row's figure set to VALUE: figure levels, nodes or statics, the row's
# period and its output or node
proc spoil {figures figure period name value} {
    set key [dict get {levels level nodes level statics cell_current} $figure]
    set rows {}
    foreach row [dict get $figures $figure] {
        if {[dict get $row period] == $period &&
                ($figure eq "statics" || [dict get $row [expr {$figure eq "levels" ? "output" : "node"}]] eq $name)} {
            dict set row $key $value
        }
        lappend rows $row
    }
    dict set figures $figure $rows
    return $figures
}

proc judged {figures {vdd 3.3}} {
    global full r18
    set candidate [by_description $r18]
    study::core::judge $figures $full [dict get $candidate probes] [dict get $candidate ideal values] $vdd
}

test core-judge-1 {figures that meet every criterion pass} -body {
    judged [made_up $full]
} -result {}

test core-judge-2 {one node off its rail at one vector is reported with its period, vector, entry and criterion, and nothing else} -body {
    set failure [judged [spoil [made_up $full] nodes 17 x 1.234]]
    list [lindex $full 16] [lindex $full 17] $failure
} -result {001 011 {period 17 vector 011 from 001 criterion b text {node x ends at 1.234 V, wanted 3.30 V within 0.330 V}}}

test core-judge-3 {the first period in sequence order is reported, and in one period (a) before (b) before (c)} -body {
    set figures [spoil [spoil [made_up $full] nodes 30 sum 1.5] levels 40 S 1.5]
    set early [dict get [judged $figures] period]
    set figures [spoil [spoil [spoil [made_up $full] statics 9 "" 5e-5] nodes 9 ia 1.5] levels 9 CO 1.5]
    set first [dict get [judged $figures] criterion]
    set figures [spoil [spoil [made_up $full] statics 9 "" 5e-5] nodes 9 ia 1.5]
    set second [dict get [judged $figures] criterion]
    list $early $first $second [dict get [judged [spoil [made_up $full] statics 9 "" 5e-5]] criterion]
} -result {30 a b c}

test core-judge-4 {a node 1 mV past 10% of its rail fails, 1 mV inside passes, at a 0 and at a 1} -body {
    # period 1 is 001: x at 1, xn at 0
    list [judged [spoil [made_up $full] nodes 1 xn 0.331]] [judged [spoil [made_up $full] nodes 1 xn 0.329]] \
        [judged [spoil [made_up $full] nodes 1 x 2.969]] [judged [spoil [made_up $full] nodes 1 x 2.971]]
} -result {{period 1 vector 001 from 000 criterion b text {node xn ends at 0.331 V, wanted 0 V within 0.330 V}} {} {period 1 vector 001 from 000 criterion b text {node x ends at 2.969 V, wanted 3.30 V within 0.330 V}} {}}

test core-judge-5 {an output 1 mV past 10% of its rail fails, 1 mV inside passes, at the corner's own VDD} -body {
    # period 2 is 000 from 001
    list [judged [spoil [made_up $full 3.6] levels 2 S 0.361] 3.6] [judged [spoil [made_up $full 3.6] levels 2 S 0.359] 3.6]
} -result {{period 2 vector 000 from 001 criterion a text {S ends at 0.361 V, wanted 0 V within 0.360 V}} {}}

test core-judge-9 {period 0, the first vector held from the operating point, is no transition and is not judged} -body {
    judged [spoil [made_up $full] nodes 0 x 1.5]
} -result {}

test core-judge-6 {a static current just past 1 uA fails, just under passes, either sign} -body {
    list [judged [spoil [made_up $full] statics 56 "" 1.001e-6]] [judged [spoil [made_up $full] statics 56 "" 0.999e-6]] \
        [dict get [judged [spoil [made_up $full] statics 56 "" -1.001e-6]] criterion]
} -result {{period 56 vector 000 from 111 criterion c text {static current 1.001 uA, limit 1 uA}} {} c}

# The bench reads ngspice's avg measure over the last 0.5 ns, a trapezoidal
# integral over the window divided by its length; char::integral is the same
# integral. The made-up current rings by 16 uA from step to step about a
# 0.1 uA mean, as the trapezoidal rule leaves it.
proc ringing_mean {} {
    set times {}
    set currents {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend times [expr {9.5e-9 + $i * 1e-11}]
        lappend currents [expr {$i % 2 ? -15.9e-6 : 16.1e-6}]
    }
    set mean [expr {[char::integral $times $currents 9.5e-9 10e-9] / 0.5e-9}]
    return [list $mean [tcl::mathfunc::max {*}$currents] [lindex $currents end]]
}

test core-judge-7 {a ringing current whose mean is under 1 uA passes, though its peak and its last point are over it} -body {
    lassign [ringing_mean] mean peak last
    list [format %.3f [expr {1e6 * $mean}]] [expr {$peak > 1e-6}] [expr {$last > 1e-6}] \
        [judged [spoil [made_up $full] statics 20 "" $mean]] \
        [dict get [judged [spoil [made_up $full] statics 20 "" $peak]] criterion]
} -result {0.100 1 1 {} c}

test core-judge-8 {a missing figure fails the check: a node row, a level row, a current, a whole set} -body {
    set rows [lmap row [dict get [made_up $full] nodes] {
        expr {[dict get $row period] == 5 && [dict get $row node] eq "xn" ? [continue] : $row}
    }]
    set figures [dict replace [made_up $full] nodes $rows]
    lappend result [lindex [list [catch {judged $figures} message] $message] 1]
    set rows [lrange [dict get [made_up $full] levels] 0 end-1]
    lappend result [lindex [list [catch {judged [dict replace [made_up $full] levels $rows]} message] $message] 1]
    set rows [lrange [dict get [made_up $full] statics] 0 end-1]
    lappend result [lindex [list [catch {judged [dict replace [made_up $full] statics $rows]} message] $message] 1]
    lappend result [lindex [list [catch {judged [dict remove [made_up $full] statics]} message] $message] 1]
} -result {{core: the figures lack the level of node xn at period 5} {core: the figures lack the level of CO at period 56} {core: the figures lack the cell's static current at period 56} {core: the figures lack statics}}

# PICK
proc passing {name count delay {description ""}} {
    if {$description eq ""} {
        set description "description of $name"
    }
    dict create name $name count $count delay $delay description $description
}

test core-pick-1 {fewer devices win over a smaller delay, in either order} -body {
    set few [passing core_70 28 2.5e-9]
    set many [passing core_80 30 6e-10]
    list [dict get [study::core::pick [list $few $many]] name] [dict get [study::core::pick [list $many $few]] name]
} -result {core_70 core_70}

test core-pick-2 {at equal counts the smaller worst delay at tt wins, in either order} -body {
    set slow [passing core_79 30 6.3e-10]
    set fast [passing core_80 30 6.2e-10]
    list [dict get [study::core::pick [list $slow $fast]] name] [dict get [study::core::pick [list $fast $slow]] name]
} -result {core_80 core_80}

test core-pick-3 {at equal counts and delays the first description as text wins, in either order; no pass, or no delay, fails} -body {
    set one [passing core_79 30 6e-10 "cn=inv(c) an=inv(a)"]
    set two [passing core_80 30 6e-10 "cn=inv(c) bn=inv(b)"]
    list [dict get [study::core::pick [list $one $two]] name] [dict get [study::core::pick [list $two $one]] name] \
        [lindex [list [catch {study::core::pick {}} message] $message] 1] \
        [lindex [list [catch {study::core::pick [list [passing core_80 30 ""]]} message] $message] 1]
} -result {core_79 core_79 {core: no candidate passes, so there is no pick} {core: candidate core_80 has no delay}}

# SEARCH
# A made-up runner: the figures of R18's core at every run, spoiled where
# the global table fails names a {candidate corner}; every batch is logged.
proc made_up_runner {batch} {
    global full fails batches
    lappend batches [lmap item $batch {string cat [dict get [lindex $item 0] name] / [lindex $item 1]}]
    lmap item $batch {
        set key [dict get [lindex $item 0] name]/[lindex $item 1]
        set figures [made_up $full [dict get [char::corner_info [lindex $item 1]] vdd]]
        if {[dict exists $fails $key]} {
            set figures [spoil $figures nodes 3 x [dict get $fails $key]]
        }
        dict set figures worst delay [expr {1e-12 * [scan [dict get [lindex $item 0] name] core_%d]}]
        set figures
    }
}

# candidates with R18's node set, so that the made-up figures fit them
proc r18_like {} {
    global candidates r18
    set probes [dict get [by_description $r18] probes]
    lmap candidate $candidates {
        expr {[dict get $candidate probes] eq $probes ? $candidate : [continue]}
    }
}

test core-search-1 {counts run in order; a candidate stops at its first failing corner; the search ends after the first count with a pass} -body {
    set batches {}
    set list [r18_like]
    set fails [dict create core_01/tt 1.5 core_02/tt 1.5 core_03/tt 1.5 core_04/tt 1.5 core_05/tt 1.5 core_06/tt 1.5 \
        core_07/ss 1.5]
    set search [study::core::search $list $full made_up_runner]
    set results [dict get $search results]
    list [lmap candidate $list {expr {[dict get $candidate count] < 22 ? [dict get $candidate name] : [continue]}}] \
        $batches [dict get $search cpu] \
        [lsort -unique [lmap candidate $list {expr {[dict get $candidate count] > 21 ? [dict get $results [dict get $candidate name] result] : [continue]}}]] \
        [dict get $results core_07] [dict get $results core_08]
} -result {{core_01 core_02 core_03 core_04 core_05 core_06 core_07 core_08 core_09 core_10 core_11 core_12 core_13 core_14} {{core_01/tt core_02/tt core_03/tt core_04/tt core_05/tt core_06/tt} {core_07/tt core_08/tt core_09/tt core_10/tt core_11/tt core_12/tt core_13/tt core_14/tt} {core_07/ss core_08/ss core_09/ss core_10/ss core_11/ss core_12/ss core_13/ss core_14/ss} {core_08/ff core_09/ff core_10/ff core_11/ff core_12/ff core_13/ff core_14/ff}} 29.0 {{not run}} {result failed corner ss failure {period 3 vector 010 from 000 criterion b text {node x ends at 1.500 V, wanted 0 V within 0.300 V}}} {result passed delay 8e-12}}

test core-search-2 {a candidate wrong with ideal switches is dropped and never run} -body {
    set batches {}
    set fails [dict create]
    set wrong [study::core::candidate core_00 "cn=inv(c) x=mux(a,c,cn) xn=inv(x) sum=mux(b,xn,x) carry=mux(x,b,a)"]
    set search [study::core::search [list $wrong [by_description $r18]] $full made_up_runner]
    list [dict get $search results core_00] $batches
} -result {{result dropped} {core_19/tt core_19/ss core_19/ff}}

test core-search-3 {a runner that gives too few figures, or a run with no CPU time, fails the search} -body {
    proc short_runner {batch} {
        return {}
    }
    proc no_cpu_runner {batch} {
        lmap figures [made_up_runner $batch] {dict remove $figures cpu}
    }
    set fails [dict create]
    set batches {}
    list [lindex [list [catch {study::core::search [list [by_description $r18]] $full short_runner} message] $message] 1] \
        [lindex [list [catch {study::core::search [list [by_description $r18]] $full no_cpu_runner} message] $message] 1]
} -result {{core: the runner gave 0 figures for 1 runs at tt} {core: core_19 at tt: the run has no CPU time}}

test core-search-4 {a pass at tt without a worst delay, or with a miss that the criteria did not see, fails the search} -body {
    proc no_delay_runner {batch} {
        lmap figures [made_up_runner $batch] {dict set figures worst ""}
    }
    proc miss_runner {batch} {
        lmap figures [made_up_runner $batch] {dict set figures misses {{index 3}}}
    }
    set fails [dict create]
    list [lindex [list [catch {study::core::search [list [by_description $r18]] $full no_delay_runner} message] $message] 1] \
        [lindex [list [catch {study::core::search [list [by_description $r18]] $full miss_runner} message] $message] 1]
} -result {{core: core_19 at tt: the figures hold no worst delay} {core: core_19 at tt: every criterion holds, but the bench lists 1 misses}}

# PRINTOUT
test core-printout-1 {each count's candidates, runs and passes; each candidate's result; the pick} -body {
    set batches {}
    set list [r18_like]
    set fails [dict create core_01/tt 1.5 core_02/tt 1.5 core_03/tt 1.5 core_04/tt 1.5 core_05/tt 1.5 core_06/tt 2.5 \
        core_07/ff 1.5]
    set search [study::core::search $list $full made_up_runner]
    lassign [study::core::printout $list $search "# head"] text best
    list [regexp -all -inline -line {^\| (?:20|21|22) \|.*$} $text] \
        [regexp -inline -line {^core_06, 20 devices.*\n.*$} $text] \
        [regexp -inline -line {^core_08, 21 devices.*\n.*$} $text] \
        [regexp -inline -line {^core_19, 22 devices.*\n.*$} $text] \
        [dict get $best name] [lindex [split $text \n] 0] [regexp -inline -line {^PICK\n.*$} $text]
} -result {{{| 20 | 6 | 6 | 6 | 0 |} {| 21 | 8 | 8 | 8 | 7 |} {| 22 | 7 | 7 | 0 | 0 |}} {{core_06, 20 devices, cn=inv(c) x=mux(a,cn,c) xn=mux(a,c,cn) sum=mux(b,xn,x) carry=mux(xn,a,b)
    fails at tt, period 3 (010 from 000), (b) node x ends at 2.500 V, wanted 0 V within 0.330 V}} {{core_08, 21 devices, cn=inv(c) x=inv(xn) xn=mux(a,c,cn)+kn sum=mux(b,xn,x) carry=mux(xn,a,b)
    passes tt, ss and ff, worst delay 8.0 ps at tt}} {{core_19, 22 devices, cn=inv(c) x=mux(a,cn,c) xn=mux(a,c,cn) sum=mux(b,xn,x) carry=tg(x,b,a)
    not run}} core_08 {# head} {{PICK
core_08, 21 devices, worst delay 8.0 ps at tt:}}}

cleanupTests
