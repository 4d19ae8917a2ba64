set here [file dirname [file normalize [info script]]]
source [file join $here .. run.tcl]

namespace eval study::core {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cell_ports {A B CI S CO VDD VSS}
    variable function {S {A^B^CI} CO {(A&B)|(CI&(A|B))}}
    variable corners {tt ss ff}
    variable band 0.1               ;# of VDD about the node's rail
    variable current_limit 1e-6     ;# A, mean over the last 0.5 ns of a vector
    variable folder [file join $root build search mux_core]

    # Core inputs a, b and c are the outputs of the input inverters. SPICE
    # takes no case, so they are ia, ib and ic in the netlist, apart from
    # the pins A, B and CI.
    variable inputs {a {node ia pin A} b {node ib pin B} c {node ic pin CI}}
    variable outputs {sum {pin S} carry {pin CO}}
    variable reserved {s co ci vdd vss ia ib ic}
    variable order {cn an bn x xn sum carry}
    variable kinds {inv 1 mux 3 tg 3}
    variable costs {inv 2 mux 2 tg 4}
    variable fixed 10               ;# input and output inverters

    variable sizes {
        inverter {nmos {w=0.8u l=0.45u} pmos {w=1.6u l=0.4u}}
        pass {nmos {w=1.0u l=0.45u} pmos {w=1.6u l=0.4u}}
        keeper {nmos {w=0.3u l=1.0u} pmos {w=0.3u l=1.0u}}
    }
}

proc study::core::fail {message} {
    error "core: $message"
}

# DESCRIPTION
# One field a core node, separated by blanks:
#   NODE=inv(IN)               inverter
#   NODE=mux(SELECT,D1,D0)     NMOS gated by SELECT from D1, PMOS from D0
#   NODE=tg(SELECT,D1,D0)      transmission gates; the complement of SELECT
#                              is SELECTn (an for a) or, for a name ending
#                              in n, the name without it (x for xn)
# A mux node read by an inverter of the description may carry keepers
# gated by that inverter: +kp (weak PMOS from VDD), +kn (weak NMOS to VSS)
# or +kpn.
proc study::core::parse {text} {
    variable inputs
    variable reserved
    variable kinds
    set fields [regexp -all -inline {\S+} $text]
    if {![llength $fields]} {
        fail "the description is empty"
    }
    set nodes [dict create]
    foreach field $fields {
        if {![regexp {^([^=]*)=([^(]*)\(([^()]*)\)(.*)$} $field -> name kind arguments suffix]} {
            fail "'$field' is not NODE=inv(IN), NODE=mux(SELECT,D1,D0) or NODE=tg(SELECT,D1,D0)"
        }
        if {![regexp {^[a-z][a-z0-9]*$} $name]} {
            fail "'$field': '$name' is no node name (a lower-case letter, then letters or digits)"
        }
        if {[dict exists $inputs $name]} {
            fail "'$field': $name is a core input, made by its input inverter"
        }
        if {$name in $reserved} {
            fail "'$field': $name is a pin or input node of the netlist"
        }
        if {[dict exists $nodes $name]} {
            fail "node $name is made twice"
        }
        if {![dict exists $kinds $kind]} {
            fail "'$field': '$kind' is no kind of stage (inv, mux or tg)"
        }
        set arguments [split $arguments ,]
        if {[llength $arguments] != [dict get $kinds $kind]} {
            fail "'$field': $kind takes [dict get $kinds $kind] node names, not [llength $arguments]"
        }
        switch -- $suffix {
            "" {set keepers {}}
            +kp {set keepers p}
            +kn {set keepers n}
            +kpn {set keepers {p n}}
            default {fail "'$field': '$suffix' is no keeper (+kp, +kn or +kpn)"}
        }
        if {[llength $keepers] && $kind ne "mux"} {
            fail "'$field': only a node made by a two-transistor multiplexer takes a keeper"
        }
        dict set nodes $name [dict create kind $kind arguments $arguments keepers $keepers]
    }

    # references
    dict for {name node} $nodes {
        foreach argument [dict get $node arguments] {
            if {![dict exists $nodes $argument] && ![dict exists $inputs $argument]} {
                fail "$name: '$argument' is neither a core input (a, b, c) nor a node of the description"
            }
        }
        if {[dict get $node kind] eq "tg"} {
            set select [lindex [dict get $node arguments] 0]
            set complement [complement $select]
            if {![dict exists $nodes $complement] && ![dict exists $inputs $complement]} {
                fail "$name: its transmission gates need $complement, the complement of $select, which the description does not make"
            }
            dict set nodes $name complement $complement
        }
    }
    foreach name {sum carry} {
        if {![dict exists $nodes $name]} {
            fail "the description makes no $name node"
        }
    }

    # keeper gates
    dict for {name node} $nodes {
        if {![llength [dict get $node keepers]]} {
            continue
        }
        set readers {}
        dict for {other stage} $nodes {
            if {[dict get $stage kind] eq "inv" && [dict get $stage arguments] eq $name} {
                lappend readers $other
            }
        }
        if {![llength $readers]} {
            fail "$name: a keeper needs an inverter of the description that reads $name"
        }
        if {[llength $readers] > 1} {
            fail "$name: inverters [join $readers {, }] read it, and a keeper takes one"
        }
        dict set nodes $name keeper_gate [lindex $readers 0]
    }

    check_loops $nodes
    return $nodes
}

proc study::core::complement {name} {
    if {[string length $name] > 1 && [string index $name end] eq "n"} {
        return [string range $name 0 end-1]
    }
    return ${name}n
}

# A node that depends on itself through selects and data holds no value
# that the description defines; keepers close no loop here.
proc study::core::check_loops {nodes} {
    set state [dict create]
    dict for {name node} $nodes {
        visit $nodes $name state {}
    }
}

proc study::core::visit {nodes name stateName path} {
    upvar 1 $stateName state
    if {![dict exists $nodes $name]} {
        return
    }
    if {[dict exists $state $name]} {
        if {[dict get $state $name] eq "open"} {
            set loop [lrange $path [lsearch $path $name] end]
            fail "nodes [join $loop {, }] form a loop"
        }
        return
    }
    dict set state $name open
    set node [dict get $nodes $name]
    set next [dict get $node arguments]
    if {[dict exists $node complement]} {
        lappend next [dict get $node complement]
    }
    foreach argument $next {
        visit $nodes $argument state [concat $path [list $name]]
    }
    dict set state $name done
}

# Fields in a fixed order, so that equal networks read alike.
proc study::core::describe {nodes} {
    variable order
    set names [concat [lmap name $order {expr {[dict exists $nodes $name] ? $name : [continue]}}] \
        [lsort [lmap name [dict keys $nodes] {expr {$name in $order ? [continue] : $name}}]]]
    set fields {}
    foreach name $names {
        set node [dict get $nodes $name]
        set field "$name=[dict get $node kind]([join [dict get $node arguments] ,])"
        if {[llength [dict get $node keepers]]} {
            append field +k[join [dict get $node keepers] ""]
        }
        lappend fields $field
    }
    return [join $fields " "]
}

proc study::core::device_count {nodes} {
    variable costs
    variable fixed
    set count $fixed
    dict for {name node} $nodes {
        incr count [dict get $costs [dict get $node kind]]
        incr count [llength [dict get $node keepers]]
    }
    return $count
}

# CANDIDATES
# R18's core and every restoring change: X and XN each a two-transistor or
# transmission-gate multiplexer, or one of them the regenerating inverter of
# the other, whose input may then take keepers; SUM two-transistor or
# transmission-gate; the carry selected by X, by XN or by both.
proc study::core::candidate_texts {} {
    set made {mux x=mux(a,cn,c) tg x=tg(a,cn,c)}
    set complements {mux xn=mux(a,c,cn) tg xn=tg(a,c,cn)}
    set pairs {}
    foreach x {mux tg} {
        foreach xn {mux tg} {
            lappend pairs [list [dict get $made $x] [dict get $complements $xn]]
        }
    }
    foreach {forms inverter} [list $made xn=inv(x) $complements x=inv(xn)] {
        foreach keepers {"" +kp +kn +kpn} {
            lappend pairs [list [dict get $forms mux]$keepers $inverter]
        }
        lappend pairs [list [dict get $forms tg] $inverter]
    }
    set texts {}
    foreach pair $pairs {
        foreach sum {sum=mux(b,xn,x) sum=tg(b,xn,x)} {
            foreach carry {carry=mux(x,b,a) carry=mux(xn,a,b) carry=tg(x,b,a)} {
                set fields [concat cn=inv(c) $pair $sum $carry]
                if {[string match *tg(a,* $pair]} {
                    lappend fields an=inv(a)
                }
                if {[string match *tg* $sum]} {
                    lappend fields bn=inv(b)
                }
                lappend texts [join $fields " "]
            }
        }
    }
    return $texts
}

# Each candidate as a dict: name, description, nodes, devices, count, probes,
# ideal; named core_NN in order of device count, then description.
proc study::core::candidates {} {
    set rows {}
    foreach text [candidate_texts] {
        set nodes [parse $text]
        lappend rows [list [device_count $nodes] [describe $nodes] $nodes]
    }
    set rows [lsort -integer -index 0 [lsort -index 1 $rows]]
    set result {}
    set index 0
    foreach row $rows {
        lassign $row count text nodes
        set name [format core_%02d [incr index]]
        lappend result [candidate $name $text]
    }
    return $result
}

proc study::core::candidate {name text} {
    set nodes [parse $text]
    set devices [devices $nodes]
    return [dict create name $name description [describe $nodes] nodes $nodes devices $devices \
        count [device_count $nodes] probes [inner_nodes $devices] ideal [ideal $devices]]
}

# DEVICES
# {name type drain gate source strength size}, node names as the netlist
# has them; a pass device's drain is the node it makes.
proc study::core::net {name} {
    variable inputs
    if {[dict exists $inputs $name]} {
        return [dict get $inputs $name node]
    }
    return $name
}

proc study::core::inverter {prefix in out} {
    return [list [list ${prefix}_N nmos $out $in VSS strong inverter] \
        [list ${prefix}_P pmos $out $in VDD strong inverter]]
}

proc study::core::devices {nodes} {
    variable inputs
    variable outputs
    set devices {}
    dict for {name input} $inputs {
        lappend devices {*}[inverter X[string toupper [dict get $input node]] [dict get $input pin] [dict get $input node]]
    }
    dict for {name node} $nodes {
        set prefix X[string toupper $name]
        set out [net $name]
        set arguments [lmap argument [dict get $node arguments] {net $argument}]
        switch -- [dict get $node kind] {
            inv {
                lappend devices {*}[inverter $prefix [lindex $arguments 0] $out]
            }
            mux {
                lassign $arguments select high low
                lappend devices [list ${prefix}_N nmos $out $select $high strong pass] \
                    [list ${prefix}_P pmos $out $select $low strong pass]
            }
            tg {
                lassign $arguments select high low
                set inverse [net [dict get $node complement]]
                lappend devices [list ${prefix}_N1 nmos $out $select $high strong pass] \
                    [list ${prefix}_P1 pmos $out $inverse $high strong pass] \
                    [list ${prefix}_N0 nmos $out $inverse $low strong pass] \
                    [list ${prefix}_P0 pmos $out $select $low strong pass]
            }
        }
        foreach keeper [dict get $node keepers] {
            set gate [net [dict get $node keeper_gate]]
            if {$keeper eq "p"} {
                lappend devices [list ${prefix}_KP pmos $out $gate VDD weak keeper]
            } else {
                lappend devices [list ${prefix}_KN nmos $out $gate VSS weak keeper]
            }
        }
    }
    dict for {name output} $outputs {
        lappend devices {*}[inverter X[dict get $output pin] $name [dict get $output pin]]
    }
    return $devices
}

# Inner nodes, the core inputs first: every node that drives a gate, and cn
# too, which in some candidates feeds only data inputs.
proc study::core::inner_nodes {devices} {
    variable cell_ports
    variable inputs
    variable order
    set made [lsort -unique [lmap device $devices {lindex $device 2}]]
    set known [concat [lmap {name input} $inputs {dict get $input node}] $order]
    set inner {}
    foreach node [concat $known [lsort $made]] {
        if {$node in $made && $node ni $cell_ports && $node ni $inner} {
            lappend inner $node
        }
    }
    return $inner
}

# NETLIST
proc study::core::netlist {name description devices} {
    variable sizes
    variable cell_ports
    set text "* generated by study/search/core.tcl: $description\n"
    append text ".subckt $name [join $cell_ports]\n"
    foreach device $devices {
        lassign $device instance type drain gate source strength size
        set body [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        append text "$instance $drain $gate $source $body sg13_hv_$type [dict get $sizes $size $type] ng=1\n"
    }
    append text ".ends $name\n"
    return $text
}

proc study::core::write_netlist {path candidate} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle [netlist [dict get $candidate name] [dict get $candidate description] \
        [dict get $candidate devices]]
    close $handle
    file rename -force $path.part $path
}

# IDEAL SWITCHES
# Every device is an ideal switch from its source to its drain, which is the
# node that it makes in these netlists: an NMOS conducts with its gate at 1,
# a PMOS at 0. A node takes the one value that its conducting strong devices
# pass, or, where they pass none, its weak ones: X where two values meet (a
# fight), Z where none is passed. A gate at X or Z makes its device both on
# and off, and the node is X where the two differ.
proc study::core::switch_value {drivers values} {
    set found {}
    foreach maybe {on off} {
        set passed [dict create strong {} weak {}]
        foreach device $drivers {
            lassign $device instance type drain gate source strength
            set level [dict get $values $gate]
            if {$level in {X Z}} {
                if {$maybe eq "off"} {
                    continue
                }
            } elseif {$level != ($type eq "nmos")} {
                continue
            }
            set value [dict get $values $source]
            if {$value ne "Z"} {
                dict lappend passed $strength $value
            }
        }
        set value Z
        foreach strength {strong weak} {
            set levels [lsort -unique [dict get $passed $strength]]
            if {[llength $levels]} {
                set value [expr {[llength $levels] == 1 ? $levels : "X"}]
                break
            }
        }
        lappend found $value
    }
    return [expr {[lindex $found 0] eq [lindex $found 1] ? [lindex $found 0] : "X"}]
}

# Node values of one vector {A B CI}, iterated from X everywhere until no
# node changes.
proc study::core::evaluate {devices vector} {
    set values [dict create VDD 1 VSS 0]
    foreach pin {A B CI} bit [split $vector ""] {
        dict set values $pin $bit
    }
    set nodes {}
    foreach device $devices {
        foreach node [list [lindex $device 2] [lindex $device 3] [lindex $device 4]] {
            if {![dict exists $values $node] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set drivers [dict create]
    foreach node $nodes {
        dict set values $node X
        dict set drivers $node {}
    }
    foreach device $devices {
        dict lappend drivers [lindex $device 2] $device
    }
    for {set pass 0} {$pass <= 2 * [llength $nodes] + 2} {incr pass} {
        set next $values
        foreach node $nodes {
            dict set next $node [switch_value [dict get $drivers $node] $values]
        }
        if {$next eq $values} {
            return [dict remove $values VDD VSS A B CI]
        }
        set values $next
    }
    fail "vector $vector: the nodes reach no steady state"
}

# Node values at every vector, and the first problem: a node at X or Z, or
# S or CO wrong; "" when the network is right.
proc study::core::ideal {devices} {
    variable function
    set result [dict create values {} problem ""]
    for {set v 0} {$v < 8} {incr v} {
        set vector [format %03b $v]
        set values [evaluate $devices $vector]
        dict set result values $vector $values
        if {[dict get $result problem] ne ""} {
            continue
        }
        set state [dict create]
        foreach pin {A B CI} bit [split $vector ""] {
            dict set state $pin $bit
        }
        dict for {node value} $values {
            if {$value eq "X"} {
                dict set result problem "vector $vector: [core_name $node] fights (X)"
                break
            }
            if {$value eq "Z"} {
                dict set result problem "vector $vector: [core_name $node] floats (Z)"
                break
            }
        }
        if {[dict get $result problem] ne ""} {
            continue
        }
        dict for {output expression} $function {
            set wanted [char::evaluate $expression $state]
            if {[dict get $values $output] != $wanted} {
                dict set result problem "vector $vector: $output is [dict get $values $output], wanted $wanted"
                break
            }
        }
    }
    return $result
}

# a netlist node by its name in the description
proc study::core::core_name {node} {
    variable inputs
    dict for {name input} $inputs {
        if {[dict get $input node] eq $node} {
            return $name
        }
    }
    return $node
}

# CRITERIA
# The periods of the transitions in sequence order, and in each (a) S and
# CO, (b) every inner node, (c) the cell's static current; the first failure
# as a dict (period, vector, from, criterion, text), or "" when every
# criterion holds. Period 0 holds the first vector from the DC operating
# point, which is no transition. expected: vector -> node -> 0 or 1, the
# ideal-switch values.
proc study::core::judge {figures vectors probes expected vdd} {
    variable band
    variable current_limit
    variable function
    foreach key {levels nodes statics} {
        if {![dict exists $figures $key]} {
            fail "the figures lack $key"
        }
    }
    set levels [dict create]
    foreach row [dict get $figures levels] {
        dict set levels [dict get $row period] [dict get $row output] [dict get $row level]
    }
    set nodes [dict create]
    foreach row [dict get $figures nodes] {
        dict set nodes [dict get $row period] [dict get $row node] [dict get $row level]
    }
    set currents [dict create]
    foreach row [dict get $figures statics] {
        dict set currents [dict get $row period] [dict get $row cell_current]
    }

    set from [lindex $vectors 0]
    set period 1
    foreach vector [lrange $vectors 1 end] {
        set where [dict create period $period vector $vector from $from]
        set state [dict create]
        foreach pin {A B CI} bit [split $vector ""] {
            dict set state $pin $bit
        }
        foreach output [dict keys $function] {
            if {![dict exists $levels $period $output]} {
                fail "the figures lack the level of $output at period $period"
            }
            set level [dict get $levels $period $output]
            set wanted [char::evaluate [dict get $function $output] $state]
            if {![study::right $level $wanted $vdd $band]} {
                return [dict merge $where [dict create criterion a \
                    text "$output ends at [format %.3f $level] V, wanted [rail $wanted $vdd]"]]
            }
        }
        foreach probe $probes {
            if {![dict exists $nodes $period $probe]} {
                fail "the figures lack the level of node [core_name $probe] at period $period"
            }
            if {![dict exists $expected $vector $probe]} {
                fail "no ideal value of node [core_name $probe] at vector $vector"
            }
            set level [dict get $nodes $period $probe]
            set wanted [dict get $expected $vector $probe]
            if {![study::right $level $wanted $vdd $band]} {
                return [dict merge $where [dict create criterion b \
                    text "node [core_name $probe] ends at [format %.3f $level] V, wanted [rail $wanted $vdd]"]]
            }
        }
        if {![dict exists $currents $period]} {
            fail "the figures lack the cell's static current at period $period"
        }
        set current [dict get $currents $period]
        if {abs($current) >= $current_limit} {
            return [dict merge $where [dict create criterion c \
                text "static current [format %.3f [expr {1e6 * $current}]] uA, limit [format %g [expr {1e6 * $current_limit}]] uA"]]
        }
        set from $vector
        incr period
    }
    return ""
}

proc study::core::rail {value vdd} {
    variable band
    set limit [format %.3f [expr {$band * $vdd}]]
    return [expr {$value ? "[format %.2f $vdd] V within $limit V" : "0 V within $limit V"}]
}

proc study::core::failure_text {corner failure} {
    dict with failure {}
    return "$corner, period $period ($vector from $from), ($criterion) $text"
}

# PICK
# Fewest devices, then the smaller worst delay at tt, then the description.
# passes: dicts with name, count, delay (s) and description
proc study::core::pick {passes} {
    if {![llength $passes]} {
        fail "no candidate passes, so there is no pick"
    }
    set best ""
    foreach row $passes {
        foreach key {count delay description} {
            if {![dict exists $row $key] || [dict get $row $key] eq ""} {
                fail "candidate [dict get $row name] has no $key"
            }
        }
        if {$best eq "" || [better $row $best]} {
            set best $row
        }
    }
    return $best
}

proc study::core::better {row best} {
    if {[dict get $row count] != [dict get $best count]} {
        return [expr {[dict get $row count] < [dict get $best count]}]
    }
    if {[dict get $row delay] != [dict get $best delay]} {
        return [expr {[dict get $row delay] < [dict get $best delay]}]
    }
    return [expr {[string compare [dict get $row description] [dict get $best description]] < 0}]
}

# SEARCH
# Counts in increasing order; at each, every candidate runs at tt, those
# that pass at ss, then those at ff. The search ends after the first count
# at which a candidate passes every corner. runner: a command prefix that
# takes a list of {candidate corner} and returns their figures in order.
# Each candidate ends with a result: dropped, failed, passed or not run.
proc study::core::search {candidates vectors runner} {
    variable corners
    set results [dict create]
    set counts {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        if {[dict get $candidate ideal problem] ne ""} {
            dict set results $name [dict create result dropped]
            continue
        }
        dict lappend counts [dict get $candidate count] $candidate
    }
    set cpu 0.0
    set found 0
    foreach count [lsort -integer [dict keys $counts]] {
        set group [dict get $counts $count]
        if {$found} {
            foreach candidate $group {
                dict set results [dict get $candidate name] [dict create result "not run"]
            }
            continue
        }
        set pending $group
        set delays [dict create]
        foreach corner $corners {
            if {![llength $pending]} {
                break
            }
            set vdd [dict get [char::corner_info $corner] vdd]
            set all [{*}$runner [lmap candidate $pending {list $candidate $corner}]]
            if {[llength $all] != [llength $pending]} {
                fail "the runner gave [llength $all] figures for [llength $pending] runs at $corner"
            }
            set next {}
            foreach candidate $pending figures $all {
                set name [dict get $candidate name]
                if {![dict exists $figures cpu] || ![char::is_number [dict get $figures cpu]]} {
                    fail "$name at $corner: the run has no CPU time"
                }
                set cpu [expr {$cpu + [dict get $figures cpu]}]
                set failure [judge $figures $vectors [dict get $candidate probes] \
                    [dict get $candidate ideal values] $vdd]
                if {$failure ne ""} {
                    dict set results $name [dict create result failed corner $corner failure $failure]
                    continue
                }
                if {$corner eq "tt"} {
                    dict set delays $name [tt_delay $name $figures]
                }
                lappend next $candidate
            }
            set pending $next
        }
        foreach candidate $pending {
            set name [dict get $candidate name]
            dict set results $name [dict create result passed delay [dict get $delays $name]]
            set found 1
        }
    }
    return [dict create results $results cpu $cpu]
}

# A passing run has no miss, because every output ends right; a miss here
# means the bench and the criteria disagree.
proc study::core::tt_delay {name figures} {
    if {![dict exists $figures worst] || [dict get $figures worst] eq ""} {
        fail "$name at tt: the figures hold no worst delay"
    }
    if {[dict exists $figures misses] && [llength [dict get $figures misses]]} {
        fail "$name at tt: every criterion holds, but the bench lists [llength [dict get $figures misses]] misses"
    }
    return [dict get $figures worst delay]
}

# RUNS
# One folder a run, under FOLDER/runs. The runs take no energy window: the
# search reads no energy, and a static current that creeps up within a
# vector made a candidate's switching energy negative, which the bench
# refuses.
proc study::core::bench_runner {folder jobs batch} {
    variable function
    variable root
    set runs {}
    foreach item $batch {
        lassign $item candidate corner
        set name [dict get $candidate name]
        set info [char::corner_info $corner]
        set topology [dict create cell $name function $function \
            netlist [file join $folder netlists $name.spice] band restored probes [dict get $candidate probes]]
        set options [dict create corner $corner vdd [dict get $info vdd] temp [dict get $info temp] header "" window 0 \
            extracted [file join $root build extracted] gds [file join $root build gds] \
            folder [file join $folder runs ${name}_$corner]]
        lappend runs [list $topology [study::read_sequence $study::sequence 3] $options]
    }
    return [study::run_all $runs $jobs]
}

# PRINTOUT
proc study::core::vector_bits {values node} {
    set bits ""
    for {set v 0} {$v < 8} {incr v} {
        append bits [dict get $values [format %03b $v] $node]
    }
    return $bits
}

proc study::core::printout {candidates search header} {
    variable sizes
    set results [dict get $search results]
    set lines [list $header ""]
    lappend lines "Core inputs a, b and c are the outputs of the input inverters on A, B and CI (nodes ia, ib and ic of the netlists)."
    lappend lines "Every candidate has an inverter on every input and on every output, 10 devices of its count."
    set parts {}
    foreach {role label} {inverter inverters pass "pass and transmission-gate devices" keeper keepers} {
        lappend parts "$label NMOS [dict get $sizes $role nmos], PMOS [dict get $sizes $role pmos]"
    }
    lappend lines "Sizes: [join $parts {; }]."
    lappend lines "Each run is the study bench at one corner over the whole 56-transition sequence"
    lappend lines "(tests/cases/study/sequence.txt). ngspice's control language gave no stop in the middle of a"
    lappend lines "transient (`stop at` is ignored in a .control block), so a candidate stops at its first failing"
    lappend lines "corner, and the vector and criterion named are the first failure in sequence order. The runs"
    lappend lines "take no energy window (window 0), which the search does not read."
    lappend lines "Criteria at the end of every period of a transition (periods 1 to 56; period 0 holds the first vector"
    lappend lines "from the DC operating point), in this order: (a) S and CO within 10% of their rails,"
    lappend lines "(b) every inner node of the core (each node that drives a gate, and cn) within 10% of the rail of its ideal-switch value,"
    lappend lines "(c) the cell's own supply current, its mean over the last 0.5 ns, below 1 uA."
    lappend lines ""

    lappend lines "IDEAL SWITCHES"
    set groups [dict create]
    foreach candidate $candidates {
        set ideal [dict get $candidate ideal]
        dict lappend groups [list [dict get $ideal problem] [dict get $ideal values]] [dict get $candidate name]
    }
    dict for {key names} $groups {
        lassign $key problem values
        set verdict [expr {$problem eq "" ? "right on all eight vectors" : "wrong, $problem"}]
        lappend lines "[join $names {, }]: $verdict"
        lappend lines "| Node | [join [lsort [dict keys $values]] { | }] |"
        lappend lines "| --- |[string repeat { --- |} [dict size $values]]"
        set first [dict get $values 000]
        foreach node [concat [lsearch -all -inline -not -regexp [dict keys $first] {^(S|CO)$}] S CO] {
            lappend lines "| [core_name $node] | [join [split [vector_bits $values $node] ""] { | }] |"
        }
        lappend lines ""
    }

    lappend lines "REAL DEVICES"
    lappend lines "| Devices | Candidates | Right with ideal switches | Run | Passed |"
    lappend lines "| --- | --- | --- | --- | --- |"
    set counts [lsort -integer -unique [lmap candidate $candidates {dict get $candidate count}]]
    foreach count $counts {
        set group [lmap candidate $candidates {expr {[dict get $candidate count] == $count ? $candidate : [continue]}}]
        set tally [dict create right 0 run 0 passed 0]
        foreach candidate $group {
            set result [dict get $results [dict get $candidate name] result]
            if {$result ne "dropped"} {
                dict incr tally right
            }
            if {$result in {failed passed}} {
                dict incr tally run
            }
            if {$result eq "passed"} {
                dict incr tally passed
            }
        }
        lappend lines "| $count | [llength $group] | [dict get $tally right] | [dict get $tally run] | [dict get $tally passed] |"
    }
    lappend lines ""

    lappend lines "CANDIDATES"
    set passes {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        set result [dict get $results $name]
        switch -- [dict get $result result] {
            dropped {set text "dropped with ideal switches: [dict get $candidate ideal problem]"}
            failed {set text "fails at [failure_text [dict get $result corner] [dict get $result failure]]"}
            passed {
                set text "passes tt, ss and ff, worst delay [format %.1f [expr {1e12 * [dict get $result delay]}]] ps at tt"
                lappend passes [dict create name $name count [dict get $candidate count] \
                    delay [dict get $result delay] description [dict get $candidate description]]
            }
            default {set text "not run"}
        }
        lappend lines "$name, [dict get $candidate count] devices, [dict get $candidate description]"
        lappend lines "    $text"
    }
    lappend lines ""

    lappend lines "PICK"
    if {![llength $passes]} {
        lappend lines "No candidate passes every corner."
        return [list [join $lines \n] ""]
    }
    set best [pick $passes]
    lappend lines "[dict get $best name], [dict get $best count] devices, worst delay [format %.1f [expr {1e12 * [dict get $best delay]}]] ps at tt:"
    lappend lines "    [dict get $best description]"
    lappend lines "The rule: fewest devices, then the smaller worst delay at tt, then the description."
    return [list [join $lines \n] $best]
}

# RUN AND MACHINE
proc study::core::run_commit {} {
    variable root
    if {[catch {exec -ignorestderr git -C $root rev-parse --short HEAD} commit]} {
        fail "git names no commit of $root"
    }
    if {[catch {exec -ignorestderr git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "git status fails in $root"
    }
    if {$changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc study::core::machine {} {
    set text [char::read_text /proc/cpuinfo "core: no /proc/cpuinfo"]
    set cores [regexp -all -line {^processor\s*:} $text]
    if {!$cores || ![regexp -line {^model name\s*:\s*(.*\S)\s*$} $text -> model]} {
        fail "/proc/cpuinfo names no processor"
    }
    return "$cores-core $model"
}

# MAIN
proc study::core::usage {} {
    fail "usage: tclsh study/search/core.tcl \[--jobs N\] --out FILE \[--folder DIR\]"
}

proc study::core::main {arguments} {
    variable folder
    set jobs ""
    set out ""
    set runs $folder
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        if {$flag ni {--jobs --out --folder} || ![llength $arguments]} {
            usage
        }
        set arguments [lassign $arguments value]
        switch -- $flag {
            --jobs {set jobs $value}
            --out {set out $value}
            --folder {set runs [file normalize $value]}
        }
    }
    if {$out eq ""} {
        usage
    }
    if {$jobs eq ""} {
        set jobs [char::jobs_default]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs '$jobs' is not a positive integer"
    }
    set commit [run_commit]
    set machine [machine]

    set vectors [study::read_sequence $study::sequence 3]
    study::check_full $vectors 3
    set candidates [candidates]
    file delete -force [file join $runs netlists]
    foreach candidate $candidates {
        write_netlist [file join $runs netlists [dict get $candidate name].spice] $candidate
    }
    set search [search $candidates $vectors [list study::core::bench_runner $runs $jobs]]

    set header "# generated by study/search/core.tcl at $commit on an $machine, --jobs $jobs,"
    append header " [format %.1f [dict get $search cpu]] CPU s (the sum of the runs' own CPU time)"
    lassign [printout $candidates $search $header] text best
    if {$best ne ""} {
        set path [file join $runs netlists [dict get $best name].spice]
        append text "\nNetlist ([study::project_path $path]):\n\n"
        append text [char::read_text $path "core: no netlist $path"]
    }
    set handle [open $out.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out.part $out
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::core::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
