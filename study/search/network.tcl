source [file join [file dirname [file normalize [info script]]] .. run.tcl]

namespace eval study::network {
    # the multiplexer adder: X and XN from A, B and CI through a third node M
    variable adder [dict create inputs {A B CI} nodes {X XN M} \
        vectors {000 001 010 011 100 101 110 111} right study::network::adder_right]
    variable cell fa_mux10_raw
    variable swing 5
    variable corners {tt ss ff}
    variable nmos {sg13_hv_nmos w=1.0u l=0.45u ng=1}
    variable pmos {sg13_hv_pmos w=1.6u l=0.4u ng=1}
    # Levels are 0, 1 and 2 for unknown: a node whose group holds no input,
    # or whose select is itself unknown and whose data disagree.
}

proc study::network::fail {message} {
    error "network: $message"
}

# PROBLEM
# inputs and nodes by name; vectors give the inputs' bits in their order;
# right is a command that takes a vector and a dict of levels by name and
# returns 1 where the outputs are right
proc study::network::check_problem {problem} {
    foreach key {inputs nodes vectors right} {
        if {![dict exists $problem $key]} {
            fail "the problem has no $key"
        }
    }
    set names [concat [dict get $problem inputs] [dict get $problem nodes]]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "the problem names an input or node twice ([join $names {, }])"
    }
    if {[llength [dict get $problem nodes]] < 1} {
        fail "the problem has no multiplexer node"
    }
    set width [llength [dict get $problem inputs]]
    foreach vector [dict get $problem vectors] {
        if {![regexp "^\[01\]{$width}\$" $vector]} {
            fail "vector '$vector' does not give $width input bits"
        }
    }
}

# every node and input that a node's multiplexer can read
proc study::network::sources {problem node} {
    return [concat [dict get $problem inputs] [lsearch -all -inline -not -exact [dict get $problem nodes] $node]]
}

# every {select one zero} of a node, in the order the search takes them
proc study::network::choices {problem node} {
    set sources [sources $problem $node]
    set choices {}
    foreach select $sources {
        foreach one $sources {
            foreach zero $sources {
                lappend choices [list $select $one $zero]
            }
        }
    }
    return $choices
}

# DESCRIPTION
# One term a node, NODE=SELECT?ONE:ZERO, separated by spaces, each name a
# letter and then letters, digits or underscores: the node is ONE where
# SELECT is 1 and ZERO where it is 0.
proc study::network::parse {problem text} {
    set nodes [dict get $problem nodes]
    set known [concat [dict get $problem inputs] $nodes]
    set terms [dict create]
    foreach word [regexp -all -inline {\S+} $text] {
        set name {([A-Za-z][A-Za-z0-9_]*)}
        if {![regexp "^$name=$name\\?$name:$name\$" $word -> node select one zero]} {
            fail "'$word' is not a multiplexer NODE=SELECT?ONE:ZERO"
        }
        if {$node ni $nodes} {
            fail "'$word': $node is no multiplexer node ([join $nodes {, }])"
        }
        if {[dict exists $terms $node]} {
            fail "'$text' gives the multiplexer of $node twice"
        }
        foreach source [list $select $one $zero] {
            if {$source ni $known} {
                fail "'$word': $source is no input or node ([join $known {, }])"
            }
        }
        if {$select eq $node} {
            fail "'$word': $node selects itself"
        }
        if {$node in [list $one $zero]} {
            fail "'$word': $node passes its own node"
        }
        dict set terms $node [list $select $one $zero]
    }
    set network {}
    foreach node $nodes {
        if {![dict exists $terms $node]} {
            fail "'$text' has no multiplexer for $node"
        }
        lappend network [dict get $terms $node]
    }
    return $network
}

proc study::network::describe {problem network} {
    set terms {}
    foreach node [dict get $problem nodes] term $network {
        lassign $term select one zero
        lappend terms "$node=$select?$one:$zero"
    }
    return [join $terms " "]
}

# IDEAL SWITCHES
proc study::network::mux {select one zero} {
    if {$select == 0} {
        return $zero
    }
    if {$select == 1} {
        return $one
    }
    return [expr {$one == $zero ? $one : 2}]
}

# Levels of every input and node at one vector, as a dict. Each multiplexer
# joins its node to one source, so a group holds one input at most and a
# node takes the level of the source that it follows; a loop of nodes with
# no input stays unknown. Starting from unknown, a node only ever becomes
# known, so the sweep ends.
proc study::network::levels {problem network vector} {
    set levels [dict create]
    foreach input [dict get $problem inputs] bit [split $vector ""] {
        dict set levels $input $bit
    }
    set nodes [dict get $problem nodes]
    foreach node $nodes {
        dict set levels $node 2
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach node $nodes term $network {
            lassign $term select one zero
            set level [mux [dict get $levels $select] [dict get $levels $one] [dict get $levels $zero]]
            if {$level != [dict get $levels $node]} {
                dict set levels $node $level
                set changed 1
            }
        }
    }
    return $levels
}

proc study::network::missed {problem network} {
    set missed {}
    foreach vector [dict get $problem vectors] {
        if {![{*}[dict get $problem right] $vector [levels $problem $network $vector]]} {
            lappend missed $vector
        }
    }
    return $missed
}

# SUM = B ? XN : X and CARRY = X ? B : A against the full adder
proc study::network::adder_right {vector levels} {
    lassign [split $vector ""] a b ci
    set sum [mux $b [dict get $levels XN] [dict get $levels X]]
    set carry [mux [dict get $levels X] $b $a]
    return [expr {$sum == ($a ^ $b ^ $ci) && $carry == (($a & $b) | ($ci & ($a | $b)))}]
}

# SEARCH TABLES
# weights of a level index: each node but SELF in node order, 1, 3, 9 ...
proc study::network::weights {nodes self} {
    set weights {}
    set weight 1
    foreach node $nodes {
        if {$node eq $self} {
            lappend weights 0
        } else {
            lappend weights $weight
            set weight [expr {3 * $weight}]
        }
    }
    return $weights
}

# levels of NODES at index INDEX of weights WEIGHTS, SELF unknown
proc study::network::decode {nodes weights index} {
    set levels [dict create]
    foreach node $nodes weight $weights {
        dict set levels $node [expr {$weight ? ($index / $weight) % 3 : 2}]
    }
    return $levels
}

# A node's level for every choice, vector and level of the other nodes, in
# one flat list: (choice * vectors + vector) * 3^(nodes - 1) + level index.
proc study::network::node_table {problem node} {
    set nodes [dict get $problem nodes]
    set weights [weights $nodes $node]
    set size [expr {3 ** ([llength $nodes] - 1)}]
    set table {}
    foreach term [choices $problem $node] {
        lassign $term select one zero
        foreach vector [dict get $problem vectors] {
            set inputs [dict create]
            foreach input [dict get $problem inputs] bit [split $vector ""] {
                dict set inputs $input $bit
            }
            for {set index 0} {$index < $size} {incr index} {
                set levels [dict merge $inputs [decode $nodes $weights $index]]
                lappend table [mux [dict get $levels $select] [dict get $levels $one] [dict get $levels $zero]]
            }
        }
    }
    return $table
}

# 1 where the outputs are right, for every vector and level of all nodes:
# vector * 3^nodes + level index
proc study::network::right_table {problem} {
    set nodes [dict get $problem nodes]
    set size [expr {3 ** [llength $nodes]}]
    set weights [lmap node $nodes {expr {3 ** [lsearch -exact $nodes $node]}}]
    set table {}
    foreach vector [dict get $problem vectors] {
        set inputs [dict create]
        foreach input [dict get $problem inputs] bit [split $vector ""] {
            dict set inputs $input $bit
        }
        for {set index 0} {$index < $size} {incr index} {
            set levels [dict merge $inputs [decode $nodes $weights $index]]
            lappend table [expr {[{*}[dict get $problem right] $vector $levels] ? 1 : 0}]
        }
    }
    return $table
}

# every combination of one choice index a node, COUNTS choices each
proc study::network::combinations {counts} {
    set combinations {{}}
    foreach count $counts {
        set longer {}
        foreach combination $combinations {
            for {set choice 0} {$choice < $count} {incr choice} {
                lappend longer [concat $combination $choice]
            }
        }
        set combinations $longer
    }
    return $combinations
}

# SEARCH
# Every network of the problem. For each choice of the other nodes, their
# least fixed point is found once a vector for each level of the first node
# (0, 1 and unknown). The first node's choices are then the inner loop, each
# taking its level from the others' levels with it unknown; because every
# multiplexer is monotone, the others' levels for that level then hold too.
# A network is dropped at the miss that passes the fewest so far. Result:
# tried, fewest and the ties as {description missed}, in search order.
proc study::network::search {problem} {
    check_problem $problem
    set nodes [dict get $problem nodes]
    set vectors [dict get $problem vectors]
    set count [llength $nodes]
    set vector_count [llength $vectors]
    set size [expr {3 ** ($count - 1)}]
    set stride [expr {$vector_count * $size}]

    # tables and weights
    set tables {}
    set weights {}
    set choices {}
    foreach node $nodes {
        lappend tables [node_table $problem $node]
        lappend weights [weights $nodes $node]
        lappend choices [choices $problem $node]
    }
    set first_table [lindex $tables 0]
    set first_weights [lindex $weights 0]
    set first_count [llength [lindex $choices 0]]
    set right_table [right_table $problem]
    set all_weights [lmap node $nodes {expr {3 ** [lsearch -exact $nodes $node]}}]
    set all_size [expr {3 ** $count}]
    set rest {}
    for {set node 1} {$node < $count} {incr node} {
        lappend rest $node
    }

    set tried 0
    set fewest $vector_count
    set ties {}
    foreach others [combinations [lmap choice [lrange $choices 1 end] {llength $choice}]] {
        # the other nodes' levels for each level of the first
        set offsets {}
        set rights {}
        for {set v 0} {$v < $vector_count} {incr v} {
            set by_level {}
            foreach first {0 1 2} {
                set levels [concat $first [lrepeat [expr {$count - 1}] 2]]
                set changed 1
                while {$changed} {
                    set changed 0
                    foreach node $rest choice $others {
                        set index 0
                        foreach level $levels weight [lindex $weights $node] {
                            incr index [expr {$level * $weight}]
                        }
                        set level [lindex $tables $node [expr {($choice * $vector_count + $v) * $size + $index}]]
                        if {$level != [lindex $levels $node]} {
                            lset levels $node $level
                            set changed 1
                        }
                    }
                }
                set index 0
                foreach level $levels weight $all_weights {
                    incr index [expr {$level * $weight}]
                }
                lappend by_level [lindex $right_table [expr {$v * $all_size + $index}]]
                if {$first == 2} {
                    set index 0
                    foreach level $levels weight $first_weights {
                        incr index [expr {$level * $weight}]
                    }
                    lappend offsets [expr {$v * $size + $index}]
                }
            }
            lappend rights $by_level
        }

        # the first node
        for {set choice 0} {$choice < $first_count} {incr choice} {
            incr tried
            set base [expr {$choice * $stride}]
            set missed {}
            foreach vector $vectors offset $offsets by_level $rights {
                if {![lindex $by_level [lindex $first_table [expr {$base + $offset}]]]} {
                    lappend missed $vector
                    if {[llength $missed] > $fewest} {
                        break
                    }
                }
            }
            if {[llength $missed] > $fewest} {
                continue
            }
            if {[llength $missed] < $fewest} {
                set fewest [llength $missed]
                set ties {}
            }
            set network [list [lindex $choices 0 $choice]]
            foreach node $rest choice_index $others {
                lappend network [lindex $choices $node $choice_index]
            }
            lappend ties [list [describe $problem $network] $missed]
        }
    }
    return [dict create tried $tried fewest $fewest ties $ties]
}

# REAL DEVICES
# The adder's cell. Two transistors a multiplexer: an NMOS gated by the
# select between ONE and the node, a PMOS between ZERO and the node. Inner
# nodes are lower case.
proc study::network::netlist {problem network} {
    variable cell
    variable nmos
    variable pmos
    set names [dict create]
    foreach input [dict get $problem inputs] {
        dict set names $input $input
    }
    foreach node [dict get $problem nodes] {
        dict set names $node [string tolower $node]
    }
    set text "* $cell: [describe $problem $network]; S = B ? XN : X, CO = X ? B : A\n"
    append text ".subckt $cell A B CI S CO VDD VSS\n"
    set index 0
    foreach node [concat [dict get $problem nodes] S CO] term [concat $network {{B XN X} {X B A}}] {
        incr index
        lassign [lmap name $term {dict get $names $name}] select one zero
        set out [expr {[dict exists $names $node] ? [dict get $names $node] : $node}]
        append text "* $node = [lindex $term 0] ? [lindex $term 1] : [lindex $term 2]\n"
        append text "XN$index $out $select $one VSS $nmos\n"
        append text "XP$index $out $select $zero VDD $pmos\n"
    }
    append text ".ends\n"
    return $text
}

# A corner's figures as the vectors it misses, those of them short of the
# swing, and each vector's least margin: a vector is missed where a
# transition into it misses, or where its margin is below the swing.
proc study::network::corner_result {figures swing} {
    if {![dict exists $figures margins] || ![dict size [dict get $figures margins]]} {
        fail "the figures hold no margins; only a raw cell's run has them"
    }
    set margins [dict create]
    dict for {vector row} [dict get $figures margins] {
        dict set margins $vector [dict get $row margin]
    }
    set low {}
    dict for {vector margin} $margins {
        if {$margin < $swing} {
            lappend low $vector
        }
    }
    set missed [lmap miss [dict get $figures misses] {dict get $miss to}]
    return [dict create missed [lsort -unique [concat $missed $low]] low [lsort $low] margins $margins]
}

# RANKING
# results: description -> corner -> {missed margins}. Rows ranked by the
# vectors missed at any corner, fewest first, then by the least margin over
# the vectors right at every corner, largest first ("" where none is), then
# by description.
proc study::network::rank {results corners} {
    set rows {}
    dict for {description by_corner} $results {
        set missed [dict create]
        set union {}
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                fail "$description has no result at $corner"
            }
            foreach key {missed margins} {
                if {![dict exists $by_corner $corner $key]} {
                    fail "$description at $corner has no $key"
                }
            }
            if {![dict size [dict get $by_corner $corner margins]]} {
                fail "$description at $corner has no margins"
            }
            dict set missed $corner [dict get $by_corner $corner missed]
            lappend union {*}[dict get $by_corner $corner missed]
        }
        set union [lsort -unique $union]
        set vectors [lsort -unique [concat {*}[lmap corner $corners {dict keys [dict get $by_corner $corner margins]}]]]
        set least ""
        foreach corner $corners {
            set margins [dict get $by_corner $corner margins]
            foreach vector $vectors {
                if {![dict exists $margins $vector]} {
                    fail "$description at $corner has no margin for $vector"
                }
                set margin [dict get $margins $vector]
                if {![string is double -strict $margin]} {
                    fail "$description at $corner: margin '$margin' of $vector is no number"
                }
                if {$vector in $union} {
                    continue
                }
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        lappend rows [dict create description $description missed $missed union $union least $least]
    }
    return [lsort -command study::network::compare $rows]
}

proc study::network::compare {first second} {
    set difference [expr {[llength [dict get $first union]] - [llength [dict get $second union]]}]
    if {$difference} {
        return $difference
    }
    set a [dict get $first least]
    set b [dict get $second least]
    if {$a ne "" || $b ne ""} {
        if {$b eq "" || ($a ne "" && $a > $b)} {
            return -1
        }
        if {$a eq "" || $a < $b} {
            return 1
        }
    }
    return [string compare [dict get $first description] [dict get $second description]]
}

# Each tied network at every corner: its netlist written under FOLDER and
# one run folder each, as {description corner run} with run for
# study::run_all. The runs have no energy window, as a Monte Carlo sample:
# the ranking reads only misses and margins, and a raw cell whose degraded
# level creeps draws a supply current that grows through the window, which
# the bench's energy check refuses.
proc study::network::device_plan {problem descriptions folder} {
    variable cell
    variable swing
    variable corners
    variable ::study::sequence
    variable ::study::folders
    set vectors [study::read_sequence $sequence 3]
    study::check_full $vectors 3
    file delete -force $folder
    file mkdir [file join $folder netlist]
    set planned {}
    set index 0
    foreach description $descriptions {
        incr index
        set path [file join $folder netlist [format mux_%02d.spice $index]]
        set handle [open $path w]
        puts -nonewline $handle [netlist $problem [parse $problem $description]]
        close $handle
        set topology [study::raw_topology $cell $path $swing]
        foreach corner $corners {
            set info [char::corner_info $corner]
            set options [dict create corner $corner vdd [dict get $info vdd] temp [dict get $info temp] \
                header "" extracted [dict get $folders extracted] gds [dict get $folders gds] window 0 \
                folder [file join $folder run [format mux_%02d_%s $index $corner]]]
            lappend planned [list $description $corner [list $topology $vectors $options]]
        }
    }
    return $planned
}

# Result: the results for rank, the refused runs as description -> corner
# -> the bench's message, the ngspice CPU seconds and the run count. A
# network with a refused run at any corner stays out of the results.
proc study::network::device_runs {problem descriptions folder jobs} {
    variable swing
    set planned [device_plan $problem $descriptions $folder]
    set plans {}
    set folders {}
    foreach item $planned {
        lassign [lindex $item 2] topology vectors options
        lappend plans [study::prepare_run $topology $vectors $options]
        lappend folders [file normalize [dict get $options folder]]
    }
    set outcomes [char::run_all $folders $jobs]
    set results [dict create]
    set refused [dict create]
    set cpu 0.0
    foreach item $planned plan $plans run_folder $folders {
        lassign $item description corner run
        set outcome [dict get $outcomes $run_folder]
        if {![char::is_number [lindex $outcome 1]]} {
            fail "$run_folder: the run gave no CPU time"
        }
        set cpu [expr {$cpu + [lindex $outcome 1]}]
        if {[catch {study::collect $run_folder $plan [dict get [lindex $run 2] vdd] $outcome} figures]} {
            dict set refused $description $corner $figures
            continue
        }
        dict set results $description $corner [corner_result $figures $swing]
    }
    foreach description [dict keys $refused] {
        dict unset results $description
    }
    return [list $results $refused $cpu [llength $planned]]
}

# MACHINE AND COMMIT
# this process's own CPU seconds, user and system
proc study::network::cpu_seconds {} {
    set text [char::read_text /proc/[pid]/stat "network: no /proc/[pid]/stat to read CPU time from"]
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [exec -ignorestderr getconf CLK_TCK]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system] ||
            ![string is integer -strict $ticks] || $ticks <= 0} {
        fail "no CPU time in /proc/[pid]/stat"
    }
    return [expr {double($user + $system) / $ticks}]
}

proc study::network::machine {} {
    set text [char::read_text /proc/cpuinfo "network: no /proc/cpuinfo"]
    if {![regexp -line {^model name\s*:\s*(.+)$} $text -> model]} {
        fail "/proc/cpuinfo names no CPU model"
    }
    return "[char::jobs_default]-core [string trim $model]"
}

# the commit checked out, and whether tracked files other than OUT differ
proc study::network::commit {out} {
    variable ::study::root
    if {[catch {exec -ignorestderr git -C $root rev-parse --short=7 HEAD} commit]} {
        fail "git names no commit: $commit"
    }
    set changes [exec -ignorestderr git -C $root status --porcelain --untracked-files=no]
    set ignored [expr {$out eq "" ? "" : [study::project_path $out]}]
    foreach line [split $changes \n] {
        if {[string trim $line] ne "" && [string range $line 3 end] ne $ignored} {
            return "$commit with uncommitted changes"
        }
    }
    return $commit
}

# REPORT
# Vectors and margins as text. An expr would read a lone vector such as 010
# as an octal number and drop a margin's trailing zero.
proc study::network::vector_text {vectors} {
    if {![llength $vectors]} {
        return -
    }
    return [join $vectors]
}

proc study::network::margin_text {margin} {
    if {$margin eq ""} {
        return none
    }
    return [format %.2f $margin]
}

proc study::network::ideal_lines {problem search} {
    set ties [dict get $search ties]
    set fewest [dict get $search fewest]
    set count [llength [dict get $problem vectors]]
    set lines [list "IDEAL SWITCHES" "networks tried: [dict get $search tried]"]
    set right {}
    if {$fewest == 0} {
        set right [lmap tie $ties {lindex $tie 0}]
    }
    lappend lines "right on all $count vectors: [expr {[llength $right] ? [llength $right] : {none}}]"
    lappend lines {*}$right
    lappend lines "fewest missed vectors: $fewest, by [llength $ties] networks"
    set width [tcl::mathfunc::max {*}[lmap tie $ties {string length [lindex $tie 0]}] 7]
    lappend lines [format "%-${width}s  %s" network missed]
    foreach tie [lsort -index 0 $ties] {
        lassign $tie description missed
        lappend lines [format "%-${width}s  %s" $description [vector_text $missed]]
    }
    return $lines
}

# One block a network in rank order: each corner's missed vectors, and
# among them those whose own level is short of the swing; then the networks
# left out for a refused run.
proc study::network::device_lines {ranked results refused corners} {
    variable swing
    variable cell
    variable ::study::root
    if {![llength $ranked]} {
        fail "no tied network has a result at every corner"
    }
    set lines [list "REAL DEVICES" \
        "$cell of each tied network on the 56 transitions at [join $corners {, }] with no energy window, read $swing% of VDD past the restoring hv_inv_1's threshold" \
        "missed: vectors entered by a missed transition or short of the swing; level: those short of the swing" \
        "least margin: % of VDD past the threshold, over the vectors right at every corner"]
    set index 0
    foreach row $ranked {
        set description [dict get $row description]
        set least [dict get $row least]
        lappend lines "" [format "%2d  %s  missed %d, least margin %s" [incr index] $description \
            [llength [dict get $row union]] [margin_text $least]]
        foreach corner $corners {
            set missed [dict get $row missed $corner]
            set low [dict get $results $description $corner low]
            lappend lines [format "    %-3s missed %-31s level %s" $corner \
                [vector_text $missed] [vector_text $low]]
        }
    }
    if {[dict size $refused]} {
        lappend lines "" "NOT RANKED" "networks with a run that the bench refused, and its message"
        dict for {description by_corner} $refused {
            dict for {corner message} $by_corner {
                lappend lines "$description  $corner  [string map [list $root/ {}] $message]"
            }
        }
    }
    lappend lines "" "pick: [dict get [lindex $ranked 0] description]"
    return $lines
}

# MAIN
proc study::network::usage {} {
    fail "usage: tclsh study/search/network.tcl \[--jobs N\] \[--out FILE\] \[--ideal\]"
}

proc study::network::main {arguments} {
    variable adder
    variable corners
    variable ::study::root
    set jobs ""
    set out ""
    set ideal 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments flag]
        switch -- $flag {
            --ideal {set ideal 1}
            --jobs - --out {
                if {![llength $arguments]} {
                    usage
                }
                set arguments [lassign $arguments value]
                set [string range $flag 2 end] $value
            }
            default {usage}
        }
    }
    if {$jobs eq ""} {
        set jobs [char::jobs_default]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs '$jobs' is not a positive count"
    }
    if {$out ne ""} {
        set out [file normalize $out]
        file delete $out
    }
    set commit [commit $out]
    set machine [machine]

    set start [cpu_seconds]
    set search [search $adder]
    set ideal_cpu [expr {[cpu_seconds] - $start}]
    set lines [ideal_lines $adder $search]
    set header "# generated by study/search/network.tcl at $commit on an $machine"
    if {$ideal} {
        append header ", ideal switches only: [format %.1f $ideal_cpu] CPU s of tclsh"
    } else {
        set wall [clock milliseconds]
        set descriptions [lsort [lmap tie [dict get $search ties] {lindex $tie 0}]]
        lassign [device_runs $adder $descriptions [file join $root build study network] $jobs] results refused cpu runs
        set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
        lappend lines "" {*}[device_lines [rank $results $corners] $results $refused $corners]
        set count [tcl::mathop::+ 0 {*}[lmap by_corner [dict values $refused] {dict size $by_corner}]]
        append header " with --jobs $jobs: ideal switches [format %.1f $ideal_cpu] CPU s of tclsh," \
            " real devices [format %.1f $cpu] CPU s of ngspice over $runs runs, $count refused" \
            " ([format %.0f $wall] s wall)"
    }
    set lines [concat [list $header] $lines]

    # written under another name and renamed, so that a report stands only whole
    if {$out ne ""} {
        set handle [open $out.part w]
        puts $handle [join $lines \n]
        close $handle
        file rename -force $out.part $out
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::network::main $argv} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
