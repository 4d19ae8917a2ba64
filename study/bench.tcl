set here [file dirname [file normalize [info script]]]
foreach file {measure library deck pool} {
    source [file join $here .. char $file.tcl]
}

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench
    array set bench {
        period 10.0
        window 5.0
        ramp 0.1
        offset 0.0004
        tail 0.1
        average 0.5
        max_step 20p
        loads 4
        driver hv_buf_2
        load hv_inv_1
        restore hv_inv_1
        band 0.1
    }
    # raw study cells: the function of their own outputs, which the bench
    # restores with one inverter each
    variable raw_cells {
        fa_mux10_raw {S {A^B^CI} CO {(A&B)|(CI&(A|B))}}
    }
    # Times in ns. The offset keeps every edge and the stop time off the step
    # grid, because an edge on the grid stopped a 1 ps run with 'Timestep too
    # small'. Supply currents are read as a mean over the last 0.5 ns, because
    # the trapezoidal rule leaves them ringing by step.
}

proc study::fail {message} {
    error "study: $message"
}

# SEQUENCE
# one vector a line, first input first; every vector entered once from each
# of the others
proc study::read_sequence {path width} {
    set lines [split [char::read_text $path "study: no sequence file $path"] \n]
    set vectors {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp "^\[01\]{$width}\$" $line]} {
            fail "$path line $number: '$line' is not a vector of $width bits"
        }
        lappend vectors $line
    }
    if {[llength $vectors] < 2} {
        fail "$path holds [llength $vectors] vectors, too few for a transition"
    }
    set seen [dict create]
    foreach from [lrange $vectors 0 end-1] to [lrange $vectors 1 end] {
        if {$from eq $to} {
            fail "$path repeats vector $from, which is no transition"
        }
        if {[dict exists $seen $from,$to]} {
            fail "$path enters $to from $from twice"
        }
        dict set seen $from,$to 1
    }
    return $vectors
}

# every ordered pair of distinct vectors
proc study::check_full {vectors width} {
    set count [expr {1 << $width}]
    set expected [expr {$count * ($count - 1)}]
    set found [expr {[llength $vectors] - 1}]
    if {$found != $expected} {
        fail "the sequence has $found transitions, not the $expected of every vector entered from every other"
    }
}

# WORST TRANSITIONS
# delays: dicts with from, to, output and delay; the COUNT transitions whose
# largest delay is largest, as {from to output delay}, worst first, ties in
# order of their vectors
proc study::worst_transitions {delays count} {
    set largest [dict create]
    foreach row $delays {
        set key [list [dict get $row from] [dict get $row to]]
        if {![dict exists $largest $key] || [dict get $row delay] > [lindex [dict get $largest $key] 1]} {
            dict set largest $key [list [dict get $row output] [dict get $row delay]]
        }
    }
    if {[dict size $largest] < $count} {
        fail "the run times [dict size $largest] transitions, fewer than $count"
    }
    set rows {}
    dict for {key value} $largest {
        lappend rows [concat $key $value]
    }
    # lsort is stable: by vectors, then by delay
    set rows [lsort -real -decreasing -index 3 [lsort -index 0 [lsort -index 1 $rows]]]
    return [lrange $rows 0 [expr {$count - 1}]]
}

# The shortest walk that holds each transition {from to} of EDGES and visits
# every vector of WIDTH bits: the edges in every order, joined by one step
# where one edge does not end where the next begins, the vectors left out
# appended in order; among equal lengths, the first as text.
proc study::shortest_walk {edges width} {
    set all {}
    for {set v 0} {$v < (1 << $width)} {incr v} {
        lappend all [format %0${width}b $v]
    }
    set best ""
    foreach order [permutations $edges] {
        set walk [lindex $order 0]
        foreach edge [lrange $order 1 end] {
            lassign $edge from to
            if {[lindex $walk end] ne $from} {
                lappend walk $from
            }
            lappend walk $to
        }
        foreach vector $all {
            if {$vector ni $walk} {
                lappend walk $vector
            }
        }
        set seen [dict create]
        set ok 1
        foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
            if {[dict exists $seen $from,$to]} {
                set ok 0
            }
            dict set seen $from,$to 1
        }
        if {!$ok} {
            continue
        }
        if {$best eq "" || [llength $walk] < [llength $best] ||
                ([llength $walk] == [llength $best] && [string compare [join $walk] [join $best]] < 0)} {
            set best $walk
        }
    }
    if {$best eq ""} {
        fail "no walk holds the transitions [join [lmap edge $edges {join $edge { to }}] {, }] once each"
    }
    return $best
}

proc study::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set i 0} {$i < [llength $items]} {incr i} {
        foreach rest [permutations [lreplace $items $i $i]] {
            lappend result [concat [list [lindex $items $i]] $rest]
        }
    }
    return $result
}

# every transition {from to} of EDGES that the walk lacks
proc study::walk_lacks {vectors edges} {
    set pairs {}
    foreach from [lrange $vectors 0 end-1] to [lrange $vectors 1 end] {
        lappend pairs [list $from $to]
    }
    set lacks {}
    foreach edge $edges {
        if {[lrange $edge 0 1] ni $pairs} {
            lappend lacks [lrange $edge 0 1]
        }
    }
    return $lacks
}

# TOPOLOGY
# A library cell takes its function from the characteriser's table and its
# netlist from signoff's extraction.
proc study::library_topology {cell extracted} {
    set info [char::cell_info $cell]
    if {![dict exists $info function]} {
        fail "$cell has no logic function"
    }
    return [dict create cell $cell function [dict get $info function] \
        netlist [file join $extracted $cell.spice] band restored]
}

# A raw cell is read on its own outputs against the threshold of its
# restoring inverter, SWING percent of VDD past it, and timed at the
# inverter's output.
proc study::raw_topology {cell netlist swing} {
    variable raw_cells
    if {![dict exists $raw_cells $cell]} {
        fail "$cell is no raw study cell"
    }
    if {![char::is_number $swing] || $swing <= 0 || $swing >= 50} {
        fail "a swing of '$swing' is not a percentage of VDD between 0 and 50"
    }
    return [dict create cell $cell function [dict get $raw_cells $cell] netlist $netlist \
        band raw swing $swing]
}

# the bench's settings with OPTIONS over them
proc study::settings {options} {
    variable bench
    set settings [array get bench]
    foreach key [array names bench] {
        if {[dict exists $options $key]} {
            dict set settings $key [dict get $options $key]
        }
    }
    return $settings
}

# SPICE number with an optional scale suffix, as 20p
proc study::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]} {
        fail "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Times in ns, the step as the deck writes it; a ramp of zero or less puts
# the PWL time points out of order.
proc study::check_times {settings} {
    dict with settings {}
    foreach name {period window ramp} {
        set value [set $name]
        if {![char::is_number $value]} {
            fail "$name '$value' is not a number of ns"
        }
    }
    set step [spice_value $max_step]
    if {$step <= 0} {
        fail "the maximum step $max_step is not positive"
    }
    if {$ramp <= 0} {
        fail "a ramp of $ramp ns is not positive"
    }
    if {$window < 0} {
        fail "an energy window of $window ns is below zero"
    }
    if {1e-9 * $ramp < $step * (1.0 - 1e-12)} {   ;# a ramp equal to the step, as 0.02 and 20p, passes
        fail "a ramp of $ramp ns is shorter than the maximum step $max_step"
    }
    if {$window + $ramp > $period} {
        fail "the $window ns energy window does not fit a period of $period ns"
    }
}

# inputs in port order
proc study::plan {topology vectors {settings ""}} {
    if {$settings eq ""} {
        set settings [settings {}]
    }
    check_times $settings
    dict with settings {}
    set cell [dict get $topology cell]
    set netlist [dict get $topology netlist]
    set ports [char::subckt_ports $netlist $cell]
    set function [dict get $topology function]
    set outputs [dict keys $function]
    set names [char::cell_inputs [dict create function $function]]
    char::check_ports $cell $netlist $ports [concat $names $outputs VDD VSS]
    set inputs {}
    foreach port $ports {
        if {$port in $names} {
            lappend inputs $port
        }
    }
    set width [llength $inputs]
    foreach vector $vectors {
        if {[string length $vector] != $width} {
            fail "vector '$vector' does not give $width inputs ([join $inputs { }])"
        }
    }

    set values [dict create]
    foreach vector $vectors {
        if {[dict exists $values $vector]} {
            continue
        }
        set state [dict create]
        foreach input $inputs bit [split $vector ""] {
            dict set state $input $bit
        }
        dict for {output expression} $function {
            dict set values $vector $output [char::evaluate $expression $state]
        }
    }

    # period k runs from its edge to the next; vector 0 holds from time 0
    set edges {}
    set ends {}
    set count [llength $vectors]
    for {set k 1} {$k < $count} {incr k} {
        set t [expr {$k * $period + $offset}]
        set from [lindex $vectors [expr {$k - 1}]]
        set to [lindex $vectors $k]
        set changing {}
        foreach output $outputs {
            if {[dict get $values $from $output] != [dict get $values $to $output]} {
                lappend changing $output
            }
        }
        lappend edges [dict create index $k time $t start [expr {$t + 0.5 * $ramp}] \
            from $from to $to changing $changing]
        lappend ends $t
    }
    lappend ends [expr {$count * $period + $offset}]

    set band [dict get $topology band]
    if {$band ni {restored raw}} {
        fail "output band '$band' is not known"
    }
    set swing [expr {[dict exists $topology swing] ? [dict get $topology swing] : ""}]
    if {($band eq "raw") != ($swing ne "")} {
        fail "$cell: a swing goes with a raw cell, and only with one"
    }
    set probes [expr {[dict exists $topology probes] ? [dict get $topology probes] : {}}]
    foreach probe $probes {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $probe] || [string tolower $probe] in [string tolower $ports]} {
            fail "$cell: probe '$probe' is no inner node name"
        }
    }
    return [dict create cell $cell ports $ports inputs $inputs outputs $outputs \
        vectors $vectors values $values edges $edges ends $ends \
        band $band swing $swing probes $probes period $period ramp $ramp window $window \
        stop [expr {[lindex $ends end] + $tail}] settings $settings]
}

# DECK
proc study::node {prefix pin} {
    return "${prefix}_[string tolower $pin]"
}

# node read for an output's level: a raw cell's own output, ahead of its
# restoring inverter
proc study::level_node {plan output} {
    return [node [expr {[dict get $plan band] eq "raw" ? "raw" : "out"}] $output]
}

proc study::ns {value} {
    return "[format %.4f $value]n"
}

# ramp source of one input: it moves only where its bit changes
proc study::ramp {plan input index vdd} {
    set vectors [dict get $plan vectors]
    set level [string index [lindex $vectors 0] $index]
    set points [list 0 [expr {$level * $vdd}]]
    foreach edge [dict get $plan edges] {
        set next [string index [dict get $edge to] $index]
        if {$next == $level} {
            continue
        }
        set t [dict get $edge time]
        lappend points [ns $t] [expr {$level * $vdd}] \
            [ns [expr {$t + [dict get $plan ramp]}]] [expr {$next * $vdd}]
        set level $next
    }
    return "V[string toupper [node ramp $input]] [node ramp $input] 0 dc 0 pwl([join $points { }])"
}

# measure names, lower case as ngspice prints them
proc study::measures {plan} {
    set names {}
    set count [llength [dict get $plan ends]]
    for {set k 0} {$k < $count} {incr k} {
        foreach output [dict get $plan outputs] {
            lappend names [string tolower "end_${k}_$output"]
        }
        lappend names ic_$k id_$k il_$k
        foreach probe [dict get $plan probes] {
            lappend names [string tolower "node_${k}_$probe"]
        }
    }
    if {[dict get $plan band] eq "raw"} {
        lappend names threshold
    }
    if {[dict get $plan window] > 0} {
        foreach edge [dict get $plan edges] {
            set k [dict get $edge index]
            lappend names qc_$k qd_$k ql_$k wc_$k wd_$k wl_$k
        }
    }
    return $names
}

# options: vdd, temp, corner, header (signoff's, or empty for the kit's
# models), netlists (driver, load and cell)
proc study::deck {plan options} {
    set settings [dict get $plan settings]
    set cell [dict get $plan cell]
    set vdd [dict get $options vdd]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]
    set step [dict get $settings max_step]
    set average [dict get $settings average]

    set title "study bench: $cell, [dict get $options corner], [llength [dict get $plan vectors]] vectors,"
    append title " period [dict get $plan period] ns, max step $step"
    set deck [deck_head $title $options]

    append deck "\n* SUPPLIES\n"
    append deck "VDRV vdd_drv 0 $vdd\nVCELL vdd_cell 0 $vdd\nVLOAD vdd_load 0 $vdd\nVGND vss 0 0\n"

    append deck "\n* DRIVERS\n"
    set index 0
    foreach input $inputs {
        append deck "[ramp $plan $input $index $vdd]\n"
        append deck "XDRV_$input [node ramp $input] [node in $input] vdd_drv vss [dict get $settings driver]\n"
        incr index
    }

    append deck "\n* CELL\nXDUT"
    foreach port [dict get $plan ports] {
        switch -- $port {
            VDD {append deck " vdd_cell"}
            VSS {append deck " vss"}
            default {
                append deck " [expr {$port in $inputs ? [node in $port] : [level_node $plan $port]}]"
            }
        }
    }
    append deck " $cell\n"
    if {[dict get $plan band] eq "raw"} {
        append deck "\n* RESTORING INVERTERS\n"
        foreach output $outputs {
            append deck "XRESTORE_$output [node raw $output] [node out $output] vdd_cell vss [dict get $settings restore]\n"
        }
        append deck "\n* THRESHOLD\n"
        append deck "VTHRESHOLD th_vdd 0 $vdd\nVTHIN th_in 0 0\n"
        append deck "XTHRESHOLD th_in th_out th_vdd vss [dict get $settings restore]\n"
    }

    append deck "\n* LOADS\n"
    foreach output $outputs {
        for {set i 1} {$i <= [dict get $settings loads]} {incr i} {
            append deck "XLOAD_${output}_$i [node out $output] [node load $output]_$i vdd_load vss [dict get $settings load]\n"
        }
    }

    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    if {[dict get $plan band] eq "raw"} {
        append deck "dc VTHIN 0 $vdd 1m\nmeas dc threshold when v(th_out)=v(th_in)\n"
    }
    append deck [operating_points $plan $vdd]
    append deck "tran 1p [ns [dict get $plan stop]] 0 $step\n"

    set ends [dict get $plan ends]
    set k 0
    foreach t $ends {
        foreach output $outputs {
            append deck "meas tran [string tolower end_${k}_$output] find v([level_node $plan $output]) at=[ns $t]\n"
        }
        foreach probe [dict get $plan probes] {
            append deck "meas tran [string tolower node_${k}_$probe] find v(xdut.[string tolower $probe]) at=[ns $t]\n"
        }
        foreach supply {c d l} source {vcell vdrv vload} {
            append deck "meas tran i${supply}_$k avg i($source) from=[ns [expr {$t - $average}]] to=[ns $t]\n"
        }
        incr k
    }
    foreach edge [expr {[dict get $plan window] > 0 ? [dict get $plan edges] : {}}] {
        set k [dict get $edge index]
        set from [dict get $edge time]
        set to [expr {$from + [dict get $plan window]}]
        foreach supply {c d l} source {vcell vdrv vload} {
            append deck "meas tran q${supply}_$k integ i($source) from=[ns $from] to=[ns $to]\n"
            append deck "meas tran w${supply}_$k avg i($source) from=[ns [expr {$to - $average}]] to=[ns $to]\n"
        }
    }
    append deck "wrdata outputs.dat [join [lmap output $outputs {string cat v( [node out $output] )}]]\n"
    append deck "echo \"study: done\"\n.endc\n.end\n"
    return $deck
}

# Title, models and netlists of every deck. options: vdd, temp, corner,
# header (signoff's, or empty for the kit's models), netlists
proc study::deck_head {title options} {
    set deck "* $title\n"
    if {[dict get $options header] ne ""} {
        append deck ".include \"[dict get $options header]\"\n"
    } else {
        append deck ".param vdd=[dict get $options vdd]\n.temp [dict get $options temp]\n"
        append deck "[char::models [dict get $options corner]]\n"
    }
    foreach netlist [lsort -unique [dict get $options netlists]] {
        append deck ".include \"$netlist\"\n"
    }
    return $deck
}

# PROBE
# The NMOS of an extracted hv_inv_1, gate and VDD at VDD, drain held at half
# VDD; its drain current, in uA, shows the mismatch that a sample draws.
proc study::probe_deck {cell ports options} {
    set vdd [dict get $options vdd]
    set deck [deck_head "study probe: NMOS of $cell, [dict get $options corner], gate at VDD, drain at VDD/2" $options]
    append deck "\nVDD vdd 0 $vdd\nVA a 0 $vdd\nVY y 0 [expr {0.5 * $vdd}]\nVGND vss 0 0\n"
    append deck "XDUT [join [lmap port $ports {string map {A a Y y VDD vdd VSS vss} $port}]] $cell\n"
    append deck "\n.control\nop\nlet id_ua = -1e6 * i(vy)\necho \"study: probe id_ua \$&id_ua\"\n"
    append deck "echo \"study: done\"\n.endc\n.end\n"
    return $deck
}

# one operating point a vector, from the ramps' DC values
proc study::operating_points {plan vdd} {
    set text ""
    set inputs [dict get $plan inputs]
    foreach vector [lsort -unique [dict get $plan vectors]] {
        foreach input $inputs bit [split $vector ""] {
            append text "alter V[string toupper [node ramp $input]] dc = [expr {$bit * $vdd}]\n"
        }
        append text "op\n"
        set line "study: op $vector"
        foreach output [dict get $plan outputs] {
            set name [string tolower op_$output]
            append text "let $name = v([level_node $plan $output])\n"
            append line " $output \$&$name"
        }
        append text "echo \"$line\"\n"
    }
    foreach input $inputs {
        append text "alter V[string toupper [node ramp $input]] dc = 0\n"
    }
    return $text
}
