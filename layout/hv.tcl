source [file join [file dirname [info script]] template.tcl]

namespace eval hv {
    variable cell
    array set cell {}
}

# BOXES
# Magic runs with units microns, as the kit's magicrc sets them.
proc hv::rect {x1 y1 x2 y2} {
    lassign [box_check $x1 $y1 $x2 $y2] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    return [list $x1 $y1 $x2 $y2]
}

# Magic's own name of a layer or alias; Magic only warns on an unknown one and
# paints nothing, so it is refused here.
proc hv::layer {name} {
    if {[catch {tech layers $name} canonical] || $canonical eq ""} {
        error "hv: unknown layer '$name'"
    }
    return $canonical
}

proc hv::draw {layer x1 y1 x2 y2} {
    variable cell
    set canonical [layer $layer]
    set box [rect $x1 $y1 $x2 $y2]
    paint $layer
    if {$canonical in {metal1 pcontact hvndcontact hvpdcontact hvnsubstratencontact hvpsubstratepcontact}
            && $box ni $cell(rails)} {
        lappend cell(metal1) $box
    }
    return $box
}

proc hv::draw_box {layer box} {
    lassign $box x1 y1 x2 y2
    return [draw $layer $x1 $y1 $x2 $y2]
}

# CELL
proc hv::begin {name width} {
    variable cell
    variable template
    array unset cell
    set width [on_grid $width "cell width"]
    sites $width
    set cell(geometry) [derived]
    set cell(name) $name
    set cell(draw) ${name}__draw
    set cell(width) $width
    set cell(metal1) {}
    set cell(devices) {}
    set cell(psd_hint) [list 0 [value psd_y] $width [value height]]
    set cell(rails) {}
    load $cell(draw)
    box values 0um 0um 0um 0um
    return $cell(geometry)
}

proc hv::value {key} {
    variable cell
    return [dict get $cell(geometry) $key]
}

# rails, VSS bottom and VDD top
proc hv::rails {} {
    variable cell
    variable template
    set half [expr {$template(rail_width) / 2.0}]
    set height [value height]
    set cell(rails) [list \
        VDD [rect 0 [expr {$height - $half}] $cell(width) [expr {$height + $half}]] \
        VSS [rect 0 [expr {-$half}] $cell(width) $half]]
    foreach {net box} $cell(rails) {
        draw_box metal1 $box
    }
}

# NWell runs past the top edge, so that it merges with the flipped row's.
proc hv::nwell {{left 0} {right ""}} {
    variable cell
    if {$right eq ""} {
        set right $cell(width)
    }
    draw nwell $left [value nwell_y] $right [value nwell_top]
}

# port label
proc hv::pin {net layer x1 y1 x2 y2 class use} {
    variable cell
    pin_kind $net $class $use
    layer $layer
    if {$use eq "signal"} {
        pin_access [list $x1 $y1 $x2 $y2]
    }
    rect $x1 $y1 $x2 $y2
    label $net c $layer
    select clear
    select area label
    port make
    port class $class
    port use $use
    select clear
}

# DEVICES
# x y is the active area's lower left corner. The generator's Via1 stubs are
# turned off, because they break M2.d in a cell this small.
proc hv::device {model x y args} {
    variable cell
    variable template
    set request [params "$model" {w l} {} $args]
    lassign [check_device $model [dict get $request w] [dict get $request l]] w l
    set x [on_grid $x "$model x"]
    set y [on_grid $y "$model y"]
    lassign [generator_margin $model $template(digibnd)] margin_x margin_y

    # NW.c1 as relaxed inside DigiBnd, for the template study
    set extra {}
    if {$model eq "sg13_hv_pmos" && $template(digibnd)} {
        set extra {sub_surround 0.31}
    }

    set index [llength $cell(devices)]
    box values [expr {$x - $margin_x}]um [expr {$y - $margin_y}]um [expr {$x - $margin_x}]um [expr {$y - $margin_y}]um
    set instance [format "%s_%d" [string map {sg13_hv_ ""} $model] $index]
    magic::gencell sg13g2::$model $instance w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0 {*}$extra
    # gencell leaves the device as the edit cell
    load $cell(draw)

    # generator's finger: contact 0.07 inside the diffusion, 0.11 from the gate
    set right [expr {$x + 0.68 + $l}]
    set active [list $x $y [format %.3f $right] [format %.3f [expr {$y + $w}]]]
    select clear
    select cell $instance
    set placed [lmap v [box values] {format %.3f $v}]
    select clear
    set expected [list [format %.3f [expr {$x - $margin_x}]] [format %.3f [expr {$y - $margin_y}]] \
        [format %.3f [expr {$right + $margin_x}]] [format %.3f [expr {$y + $w + $margin_y}]]]
    placement_check "$model $instance" $placed $expected
    lassign $active ax1 ay1 ax2 ay2

    set columns {}
    foreach cx [list $ax1 [expr {$ax2 - 0.30}]] {
        lappend columns [list [format %.3f [expr {$cx + 0.02}]] [format %.3f [expr {$ay1 + 0.07}]] \
                              [format %.3f [expr {$cx + 0.28}]] [format %.3f [expr {$ay2 - 0.07}]]]
    }
    set gx [expr {$ax1 + 0.34}]
    set gates [list [list [format %.3f $gx] [format %.3f [expr {$ay1 - 0.18}]] \
                          [format %.3f [expr {$gx + $l}]] [format %.3f [expr {$ay2 + 0.18}]]]]
    foreach column $columns {
        lappend cell(metal1) $column
    }
    set result [dict create model $model instance $instance w $w l $l \
        active $active gates $gates columns $columns]
    lappend cell(devices) $result
    return $result
}

# poly contact, Cont with 0.07 of poly and Metal1 around
proc hv::poly_contact {x y} {
    draw pc $x $y [expr {$x + 0.30}] [expr {$y + 0.30}]
}

# FINISH
# The mask hints live only in this session (a saved .mag loses them), so the
# GDS is written here.
proc hv::finish {build} {
    variable cell
    variable template
    set name $cell(name)
    set width $cell(width)
    set height [value height]

    metal_extent $name $cell(metal1) $width

    load $cell(draw)
    if {$template(digibnd)} {
        draw digisub 0 0 $width $height
    }
    foreach {net use} {VDD power VSS ground} {
        if {[dict exists $cell(rails) $net]} {
            lassign [dict get $cell(rails) $net] x1 y1 x2 y2
            pin $net metal1 $x1 $y1 $x2 $y2 inout $use
        }
    }
    select top cell
    flatten $name
    load $name
    cellname delete $cell(draw)

    # The oxide overhangs both sides by the 0.27 um that Magic grows around a
    # diffusion near the edge, so a row ends in a straight edge with no notch.
    set tgo $template(tgo_overhang)
    property FIXED_BBOX "0 0 $width $height"
    property MASKHINTS_THKOX "-$tgo 0 [expr {$width + $tgo}] $height"
    if {[llength $cell(psd_hint)]} {
        property MASKHINTS_PSD $cell(psd_hint)
    }
    property LEFclass [expr {[info exists cell(lefclass)] ? $cell(lefclass) : "CORE"}]
    property LEFsite hv_site
    property LEFsymmetry "X Y"

    set gds [file join $build gds $name.gds]
    set lef [file join $build lef $name.lef]
    foreach folder {gds mag lef} {
        file mkdir [file join $build $folder]
    }
    file delete $gds $lef [file join $build mag $name.mag]

    set here [pwd]
    cd [file join $build mag]
    gds write $gds
    if {![file exists $gds] || [file size $gds] == 0} {
        error "hv: $name: Magic wrote no GDS to $gds"
    }
    save $name
    lef write $lef.magic -nomaster
    cd $here
    set handle [open $lef.magic]
    set text [read $handle]
    close $handle
    file delete $lef.magic
    set handle [open $lef w]
    puts -nonewline $handle "# Written by layout/build.tcl with Magic's lef write; do not edit.\n$text"
    close $handle
}

# gate join across the N to P gap
proc hv::join_gates {n p} {
    lassign [lindex [dict get $n gates] 0] nx1 ny1 nx2 ny2
    lassign [lindex [dict get $p gates] 0] px1 py1 px2 py2
    return [draw poly [expr {max($nx1, $px1)}] $ny2 [expr {min($nx2, $px2)}] $py1]
}

# NMOS and PMOS pair
proc hv::pair {x wn wp {ln 0.45} {lp 0.40}} {
    set n [device sg13_hv_nmos $x [value nact_bottom] w $wn l $ln]
    set p [device sg13_hv_pmos $x [expr {[value pact_top] - $wp}] w $wp l $lp]
    join_gates $n $p
    return [list $n $p]
}

# Pairs on shared diffusion. The NMOS pitch is ln - lp longer than the PMOS
# pitch, so each gate join is that much narrower than the one before.
proc hv::chain {x count wn wp {ln 0.45} {lp 0.40}} {
    set pairs {}
    set nx $x
    set px $x
    for {set i 0} {$i < $count} {incr i} {
        set n [device sg13_hv_nmos $nx [value nact_bottom] w $wn l $ln]
        set p [device sg13_hv_pmos $px [expr {[value pact_top] - $wp}] w $wp l $lp]
        join_gates $n $p
        lappend pairs [list $n $p]
        set nx [format %.3f [expr {[lindex [dict get $n active] 2] - 0.30}]]
        set px [format %.3f [expr {[lindex [dict get $p active] 2] - 0.30}]]
    }
    return $pairs
}

# diffusion k of a chain from the left, side 0 NMOS and 1 PMOS, as the device
# and its column
proc hv::chain_column {pairs k side} {
    set last [expr {[llength $pairs] - 1}]
    if {![string is integer -strict $k] || $k < 0 || $k > $last + 1} {
        error "hv: a chain of [llength $pairs] pairs has no diffusion '$k'"
    }
    if {$k > $last} {
        return [list [lindex $pairs $last $side] 1]
    }
    return [list [lindex $pairs $k $side] 0]
}

# column to rail
proc hv::to_rail {device column} {
    variable template
    lassign [lindex [dict get $device columns] $column] x1 y1 x2 y2
    set half [expr {$template(rail_width) / 2.0}]
    if {[dict get $device model] eq "sg13_hv_nmos"} {
        return [draw metal1 $x1 [expr {-$half}] $x2 $y2]
    }
    return [draw metal1 $x1 $y1 $x2 [expr {[value height] + $half}]]
}

# gate contact, bottom at y
proc hv::gate_contact {device y} {
    lassign [lindex [dict get $device gates] 0] x1 y1 x2 y2
    return [poly_contact $x1 $y]
}

# Via1 centred at x y, long in y, for a diffusion column or a poly-contact pad
proc hv::via1 {x y} {
    variable rule
    set x [on_grid $x "Via1 x"]
    set y [on_grid $y "Via1 y"]
    set half_x [expr {$rule(V1.a) / 2.0 + $rule(V1.c)}]
    set half_y [expr {$rule(V1.a) / 2.0 + $rule(V1.c1)}]
    return [draw m2contact [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# centre x of a diffusion column
proc hv::column_x {device column} {
    lassign [lindex [dict get $device columns] $column] x1 y1 x2 y2
    return [format %.3f [expr {($x1 + $x2) / 2.0}]]
}

# Metal2 strap at y between columns at x1 and x2, a Via1 at each end
proc hv::strap {y x1 x2} {
    variable rule
    via1 $x1 $y
    via1 $x2 $y
    set half_x [expr {$rule(V1.a) / 2.0 + $rule(V1.c)}]
    set half_y [expr {$rule(M2.a) / 2.0}]
    return [draw metal2 [expr {$x1 - $half_x}] [expr {$y - $half_y}] [expr {$x2 + $half_x}] [expr {$y + $half_y}]]
}

# The pSD hint as a list of rectangles, for the tap, whose NWell tie must stay
# clear of pSD because Magic adds hints after it has cut pSD from N-type ties.
proc hv::psd_hint {rectangles} {
    variable cell
    set hint {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        lappend hint {*}[rect $x1 $y1 $x2 $y2]
    }
    set cell(psd_hint) $hint
}

proc hv::lef_class {class} {
    variable cell
    set cell(lefclass) $class
}

# inverter, pins A and Y with suffix
proc hv::inverter {x track_y {suffix ""} {wn 0.80} {wp 1.60}} {
    m1_track $track_y
    lassign [pair $x $wn $wp] n p
    to_rail $n 0
    to_rail $p 0

    # INPUT
    lassign [gate_contact $p [expr {$track_y - 0.15}]] cx1 cy1 cx2 cy2
    set left [expr {$x - 0.02}]
    draw metal1 $left $cy1 $cx2 $cy2
    pin A$suffix metal1 $left $cy1 $cx2 $cy2 input signal

    # OUTPUT
    lassign [lindex [dict get $n columns] 1] nx1 ny1 nx2 ny2
    lassign [lindex [dict get $p columns] 1] px1 py1 px2 py2
    set right [expr {$nx2 + 0.045}]  ;# Via1 landing on the next Metal2 track
    draw metal1 $nx1 $ny1 $right $py2
    pin Y$suffix metal1 $nx1 $ny1 $right $py2 output signal
    return [list $n $p]
}

# BUILD
# height and digibnd are the template study's
proc hv::make {name source build {height ""} {digibnd 0}} {
    variable cell
    if {[tech name] ne "ihp-sg13g2"} {
        error "hv: the technology loaded is '[tech name]', not ihp-sg13g2; check PDK_ROOT and the magicrc"
    }
    if {![file readable $source]} {
        error "hv: no layout source '$source'"
    }
    if {$height ne ""} {
        set_height $height $digibnd
    }
    array unset cell
    uplevel #0 [list source $source]
    if {![info exists cell(name)]} {
        error "hv: $source begins no cell"
    }
    if {$cell(name) ne $name} {
        error "hv: $source begins cell '$cell(name)', not '$name'"
    }
    finish $build
}

# exit status of the build
proc hv::main {name args} {
    if {[catch {make $name {*}$args} message]} {
        puts stderr "hv: $name: $message\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
