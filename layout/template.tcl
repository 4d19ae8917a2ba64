namespace eval hv {
    variable grid 0.005

    # TEMPLATE
    # psd_enclosure is the pSD that Magic grows around an hv PMOS.
    variable template
    array set template {
        height        5.04
        site_width    0.48
        rail_width    0.48
        m1_pitch      0.42
        m2_pitch      0.48
        m2_offset     0.24
        rail_to_diff  0.40
        wp_max        1.60
        nwell_overlap 0.31
        tgo_overhang  0.27
        psd_enclosure 0.40
        digibnd       0
    }

    # KIT LIMITS
    variable devices
    array set devices {
        sg13_hv_nmos {lmin 0.45 wmin 0.15 well psub}
        sg13_hv_pmos {lmin 0.40 wmin 0.15 well nwell}
    }
    # NW.c1 and NW.d1 as the kit relaxes them inside DigiBnd
    variable digibnd_rule
    array set digibnd_rule {
        NW.c1 0.31
        NW.d1 0.31
    }
    variable rule
    array set rule {
        NW.c1 0.62
        NW.d1 0.62
        NW.e1 0.62
        M1.a  0.16
        M1.b  0.18
        Cnt.a 0.16
        Cnt.c 0.07
        Cnt.e 0.14
        V1.a  0.19
        V1.c  0.01
        V1.c1 0.05
        M2.a  0.20
    }
}

proc hv::rule {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "hv: no rule '$name'"
    }
    return $rule($name)
}

# Parse a number, failing with the name of what it is.
proc hv::number {value what} {
    if {![string is double -strict $value]} {
        error "hv: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# A coordinate in um, which must lie on the manufacturing grid.
proc hv::on_grid {value {what coordinate}} {
    variable grid
    set x [number $value $what]
    set steps [expr {round($x / $grid)}]
    if {abs($x - $steps * $grid) > 1e-6} {
        error "hv: $what $value is off the ${grid} um grid"
    }
    return [format %.3f [expr {$steps * $grid}]]
}

# Box corners on the grid, in order and with an area
proc hv::box_check {x1 y1 x2 y2} {
    set x1 [on_grid $x1 "box x1"]
    set y1 [on_grid $y1 "box y1"]
    set x2 [on_grid $x2 "box x2"]
    set y2 [on_grid $y2 "box y2"]
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "hv: empty box '$x1 $y1 $x2 $y2'"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Whole sites in a cell width
proc hv::sites {width} {
    variable template
    set width [on_grid $width "cell width"]
    set sites [expr {round($width / $template(site_width))}]
    if {$sites < 1 || abs($sites * $template(site_width) - $width) > 1e-6} {
        error "hv: cell width $width is not a whole number of $template(site_width) um sites"
    }
    return $sites
}

proc hv::pin_kind {net class use} {
    if {$class ni {input output inout}} {
        error "hv: pin $net: class '$class' is not input, output or inout"
    }
    if {$use ni {signal power ground}} {
        error "hv: pin $net: use '$use' is not signal, power or ground"
    }
}

# Signal and strap metal must keep half of M1.b from both cell edges, so that
# abutted cells stay apart.
proc hv::metal_extent {name boxes width} {
    if {[llength $boxes] == 0} {
        return
    }
    lassign [bbox_union $boxes] left bottom right top
    set needed [cell_width [list $right]]
    if {$needed > $width + 1e-9} {
        error "hv: $name: metal reaches x = $right um and needs a width of $needed um, not $width um"
    }
    if {$left < [rule M1.b] / 2.0 - 1e-9} {
        error "hv: $name: metal reaches x = $left um, closer than half of M1.b to the left edge"
    }
}

# Lower left corner of the generator's cell, from the active area's, for the
# well and select margins that the generator draws around a device.
proc hv::generator_margin {model digibnd} {
    switch -- $model {
        sg13_hv_nmos {return {0 0.18}}
        sg13_hv_pmos {return [expr {$digibnd ? {0.31 0.31} : {0.62 0.62}}]}
    }
    error "hv: no generator margin for '$model'"
}

# The generator's cell must lie where the active area was asked for.
proc hv::placement_check {instance placed expected} {
    if {[llength $placed] != 4 || $placed ne $expected} {
        error "hv: $instance: the generator's cell lies at '$placed', expected '$expected'"
    }
}

# A Metal1 track index for a y, or an error when y is not on a track.
proc hv::m1_track {y} {
    variable template
    set y [on_grid $y "Metal1 track y"]
    set pitch $template(m1_pitch)
    set index [expr {round($y / $pitch)}]
    if {abs($y - $index * $pitch) > 1e-6} {
        error "hv: y $y is not on a Metal1 track (pitch $pitch um)"
    }
    return $index
}

# x of Metal2 track k
proc hv::m2_x {k} {
    variable template
    if {![string is integer -strict $k]} {
        error "hv: Metal2 track index is not an integer: '$k'"
    }
    return [format %.3f [expr {$template(m2_offset) + $k * $template(m2_pitch)}]]
}

# First Metal1 and Metal2 crossing where a Via1 lands inside a pin box, with
# V1.c all round and V1.c1 on two opposite sides; an error when there is none.
proc hv::pin_access {box} {
    variable template
    variable rule
    lassign [bbox_union [list $box]] x1 y1 x2 y2
    set half [expr {$rule(V1.a) / 2.0}]
    set thin [expr {$half + $rule(V1.c)}]
    set wide [expr {$half + $rule(V1.c1)}]
    for {set k 0} {[set x [m2_x $k]] < $x2} {incr k} {
        set first [expr {int(ceil($y1 / $template(m1_pitch)))}]
        for {set j $first} {[set y [expr {$j * $template(m1_pitch)}]] <= $y2} {incr j} {
            foreach {dx dy} [list $thin $wide $wide $thin] {
                if {$x - $dx >= $x1 - 1e-9 && $x + $dx <= $x2 + 1e-9 &&
                    $y - $dy >= $y1 - 1e-9 && $y + $dy <= $y2 + 1e-9} {
                    return [list $x [format %.3f $y]]
                }
            }
        }
    }
    error "hv: pin box '$box' holds no Via1 landing on a Metal1 and Metal2 crossing"
}

# A pad box stretched left or right to the nearest Metal2 track where a Via1
# lands with V1.c at its sides; an error when no landing follows.
proc hv::reach_track {box side} {
    variable rule
    lassign [bbox_union [list $box]] x1 y1 x2 y2
    set half [expr {$rule(V1.a) / 2.0 + $rule(V1.c)}]
    switch -- $side {
        right {
            for {set k 0} {[m2_x $k] - $half < $x1 - 1e-9} {incr k} {}
            set x2 [expr {max($x2, [m2_x $k] + $half)}]
        }
        left {
            if {[m2_x 0] + $half > $x2 + 1e-9} {
                error "hv: pad box '$box' has no Metal2 track to its left"
            }
            for {set k 0} {[m2_x [expr {$k + 1}]] + $half <= $x2 + 1e-9} {incr k} {}
            set x1 [expr {min($x1, [m2_x $k] - $half)}]
        }
        default {
            error "hv: side '$side' is not left or right"
        }
    }
    set result [lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
    pin_access $result
    return $result
}

# Parameters of a request given as a key-value list; every key in required must be
# present and numeric, and no unknown key is taken.
proc hv::params {what required optional arguments} {
    if {[llength $arguments] % 2} {
        error "hv: $what: parameters must come in pairs: '$arguments'"
    }
    set result [dict create]
    foreach {key value} $optional {
        dict set result $key $value
    }
    foreach {key value} $arguments {
        if {$key ni $required && ![dict exists $optional $key]} {
            error "hv: $what: unknown parameter '$key'"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            error "hv: $what: missing parameter '$key'"
        }
    }
    return $result
}

# A device request, checked against the kit's limits; returns w and l on the grid.
proc hv::check_device {model w l} {
    variable devices
    if {![info exists devices($model)]} {
        error "hv: unknown device '$model' (expected one of [lsort [array names devices]])"
    }
    set w [on_grid $w "$model width"]
    set l [on_grid $l "$model length"]
    set limits $devices($model)
    if {$w < [dict get $limits wmin] - 1e-9} {
        error "hv: $model width $w um is below the kit's minimum [dict get $limits wmin] um"
    }
    if {$l < [dict get $limits lmin] - 1e-9} {
        error "hv: $model length $l um is below the kit's minimum [dict get $limits lmin] um"
    }
    return [list $w $l]
}

# Smallest box holding every box of a list of {x1 y1 x2 y2}.
proc hv::bbox_union {boxes} {
    if {[llength $boxes] == 0} {
        error "hv: no boxes to join"
    }
    set first 1
    foreach box $boxes {
        if {[llength $box] != 4} {
            error "hv: a box needs four numbers: '$box'"
        }
        lassign $box x1 y1 x2 y2
        foreach v [list $x1 $y1 $x2 $y2] {
            number $v "box coordinate"
        }
        if {$x2 < $x1 || $y2 < $y1} {
            error "hv: box corners out of order: '$box'"
        }
        if {$first} {
            lassign $box left bottom right top
            set first 0
            continue
        }
        set left   [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right  [expr {max($right, $x2)}]
        set top    [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Cell width in whole sites that holds every drawn x; the drawn shapes must keep
# half a Metal1 space from the cell edge so that abutted cells stay apart.
proc hv::cell_width {xs} {
    variable template
    variable rule
    if {[llength $xs] == 0} {
        error "hv: no shapes to size a cell from"
    }
    set right 0.0
    foreach x $xs {
        set right [expr {max($right, [number $x "shape edge"])}]
    }
    set needed [expr {$right + $rule(M1.b) / 2.0}]
    set sites [expr {int(ceil($needed / $template(site_width) - 1e-9))}]
    return [format %.3f [expr {max(1, $sites) * $template(site_width)}]]
}

# Template values derived from the height: the stack from the VSS rail up is
# rail clearance, NMOS, N to P gap (NW.d1 + NW.c1), PMOS, rail clearance.
proc hv::derived {} {
    variable template
    variable digibnd_rule
    array set rule [array get hv::rule]
    if {$template(digibnd)} {
        array set rule [array get digibnd_rule]
    }
    set height [on_grid $template(height) "cell height"]
    m1_track $height
    set pact_top [expr {$height - $template(rail_to_diff)}]
    set nwell_y [expr {$pact_top - $template(wp_max) - $rule(NW.c1)}]
    set nact_bottom $template(rail_to_diff)
    set nact_top_max [expr {$nwell_y - $rule(NW.d1)}]
    set wn_max [expr {$nact_top_max - $nact_bottom}]
    return [dict create \
        height $height \
        nact_bottom [format %.3f $nact_bottom] \
        nact_top_max [format %.3f $nact_top_max] \
        pact_bottom_min [format %.3f [expr {$nwell_y + $rule(NW.c1)}]] \
        pact_top [format %.3f $pact_top] \
        nwell_y [format %.3f $nwell_y] \
        psd_y [format %.3f [expr {min($nwell_y, $nwell_y + $rule(NW.c1) - $template(psd_enclosure))}]] \
        nwell_top [format %.3f [expr {$height + $template(nwell_overlap)}]] \
        wn_max [format %.3f $wn_max] \
        wp_max [format %.3f $template(wp_max)]]
}

# Set the height for a template study, with or without DigiBnd; every derived
# value follows.
proc hv::set_height {height {digibnd 0}} {
    variable template
    if {$digibnd ni {0 1}} {
        error "hv: DigiBnd must be 0 or 1: '$digibnd'"
    }
    set template(height) [on_grid $height "cell height"]
    m1_track $template(height)
    set template(digibnd) $digibnd
    return [derived]
}

# Metal1 tracks in the N to P gap where a poly contact keeps Cnt.e to both
# active areas, lowest first.
proc hv::contact_tracks {n_top p_bottom} {
    variable template
    variable rule
    set clearance [expr {$rule(Cnt.e) + $rule(Cnt.a) / 2.0}]
    set pitch $template(m1_pitch)
    set tracks {}
    set k [expr {int(ceil(($n_top + $clearance) / $pitch - 1e-9))}]
    while {$k * $pitch <= $p_bottom - $clearance + 1e-9} {
        lappend tracks [format %.3f [expr {$k * $pitch}]]
        incr k
    }
    return $tracks
}
