hv::begin fa_mux10_raw 7.20
hv::rails
hv::nwell

# One NMOS and PMOS pair a multiplexer, from the left by output: S, xn, m, x,
# CO. No column goes to a rail. Diffusions from the left:
#   NMOS  S | xn   xn | CI   B | m   m | x   B | CO
#   PMOS  S | x    xn | B    A | m   CI | x  A | CO
# Gap tracks: CI at 1.68, B at 2.10 and A at 2.52; x takes the 1.68 track on
# from its own multiplexer to the CO gate. Metal2 risers join a column to its
# track or an output's two columns, and straps run at 0.715 (B) and 4.30 (x).
set ci_track 1.68
set b_track 2.10
set a_track 2.52
set low_via 1.185
set high_via 3.31
set b_strap 0.715
set x_strap 4.30

# DEVICES
lassign [hv::pair 0.155 1.00 1.60] s_n s_p
lassign [hv::pair 1.595 1.00 1.60] xn_n xn_p
lassign [hv::pair 3.035 1.00 1.60] m_n m_p
set x_n [hv::device sg13_hv_nmos 4.475 [hv::value nact_bottom] w 1.00 l 0.45]
lassign [hv::pair 5.915 1.00 1.60] co_n co_p

# Via1 x on a diffusion column, the same for the NMOS and PMOS of a pair. The
# right PMOS column lies 0.05 um left of the NMOS one, so a via there sits
# where the two overlap.
proc via_x {device column} {
    lassign [lindex [dict get $device columns] $column] x1 y1 x2 y2
    if {$column == 0} {
        return [format %.3f [expr {($x1 + $x2) / 2.0}]]
    }
    if {[dict get $device model] eq "sg13_hv_nmos"} {
        return [format %.3f [expr {$x1 + 0.105}]]
    }
    return [format %.3f [expr {$x2 - 0.105}]]
}

# Via1 on a gap track, long in x so that vias on adjacent tracks keep M2.b
proc track_via {x y} {
    set half_x [expr {[hv::rule V1.a] / 2.0 + [hv::rule V1.c1]}]
    set half_y [expr {[hv::rule V1.a] / 2.0 + [hv::rule V1.c]}]
    return [hv::draw m2contact [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# Metal2 between two via centres at x
proc riser {x y1 y2} {
    set half [expr {[hv::rule V1.a] / 2.0 + [hv::rule V1.c]}]
    return [hv::draw metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# Metal2 at y between two via centres
proc run {y x1 x2} {
    set half_x [expr {[hv::rule V1.a] / 2.0 + [hv::rule V1.c]}]
    set half_y [expr {[hv::rule M2.a] / 2.0}]
    return [hv::draw metal2 [expr {min($x1, $x2) - $half_x}] [expr {$y - $half_y}] \
        [expr {max($x1, $x2) + $half_x}] [expr {$y + $half_y}]]
}

# Metal1 line on a gap track between two x
proc line {y x1 x2} {
    set half [expr {[hv::rule M1.a] / 2.0}]
    return [hv::draw metal1 [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]]
}

# Poly contact on a track, shifted from the gate's left edge
proc pad {device track {shift 0}} {
    lassign [lindex [dict get $device gates] 0] gx1
    return [hv::poly_contact [format %.3f [expr {$gx1 + $shift}]] [expr {$track - 0.15}]]
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [format %.3f [expr {($x1 + $x2) / 2.0}]]
}

# Output columns joined across the gap, as the pin
proc output {pin n p column side} {
    lassign [lindex [dict get $n columns] $column] nx1 ny1 nx2 ny2
    lassign [lindex [dict get $p columns] $column] px1 py1 px2 py2
    hv::draw metal1 $nx1 $ny1 $nx2 $py2
    set box [hv::reach_track [list $nx1 $ny1 $nx2 $py2] $side]
    hv::draw_box metal1 $box
    hv::pin $pin metal1 {*}$box output signal
}

# Output columns joined on Metal2, over the gap tracks
proc inner_output {n column} {
    set x [via_x $n $column]
    hv::via1 $x $::low_via
    hv::via1 $x $::high_via
    riser $x $::low_via $::high_via
}

# Input pin on a pad, stretched to a Metal2 track
proc input {pin pad side} {
    set box [hv::reach_track $pad $side]
    hv::draw_box metal1 $box
    hv::pin $pin metal1 {*}$box input signal
}

# S
# The B pad sits right of the gate to keep M1.b from the S columns.
output S $s_n $s_p 0 left
set b_pad [pad $s_n $b_track 0.12]
input B $b_pad right

# XN
# The N columns of xn meet in the NMOS row. The A pad sits left of the gate to
# keep M1.b from the B via on the 2.10 track.
lassign [lindex [dict get $s_n columns] 1] jx1 jy1
lassign [lindex [dict get $xn_n columns] 0] kx1 ky1 kx2 ky2
hv::draw metal1 $jx1 $jy1 $kx2 $ky2
inner_output $xn_n 0
set a_pad [pad $xn_n $a_track -0.04]
input A $a_pad left

# M
# The N columns of m meet in the NMOS row. The CI pad sits right of the gate
# to keep M1.b from the B via on the 2.10 track.
lassign [lindex [dict get $m_n columns] 1] jx1 jy1
lassign [lindex [dict get $x_n columns] 0] kx1 ky1 kx2 ky2
hv::draw metal1 $jx1 $jy1 $kx2 $ky2
inner_output $m_n 1
set ci_pad [pad $m_n $ci_track 0.135]
input CI $ci_pad right

# X, NMOS SIDE
# The gate poly runs up to the A pad on its own, so that the NMOS keeps its
# gate without the PMOS.
set x_pad [pad $x_n $a_track]
lassign [lindex [dict get $x_n gates] 0] gx1 gy1 gx2 gy2
lassign $x_pad px1 py1 px2 py2
hv::draw poly $gx1 $gy2 [expr {$gx2 - 0.05}] $py2
set x_column [via_x $x_n 1]
hv::via1 $x_column $low_via
riser $x_column $low_via $x_strap
track_via $x_column $ci_track

# CO
# x reaches the CO gate on the 1.68 track.
output CO $co_n $co_p 1 right
set co_pad [pad $co_n $ci_track]
line $ci_track $x_column [centre $co_pad]

# A
# The A line on the 2.52 track reaches both A gates and the PMOS data columns
# of m and CO.
line $a_track [centre $a_pad] [via_x $co_p 0]
foreach device [list $m_p $co_p] {
    set x [via_x $device 0]
    hv::via1 $x $high_via
    riser $x $high_via $a_track
    track_via $x $a_track
}

# B
# The PMOS data column of xn and the NMOS one of m rise to the 2.10 track. The
# NMOS data column of CO joins the latter on the low strap.
set xn_right [via_x $xn_p 1]
set m_left [via_x $m_n 0]
line $b_track [centre $b_pad] $m_left
hv::via1 $xn_right $high_via
riser $xn_right $high_via $b_track
track_via $xn_right $b_track
riser $m_left $b_strap $b_track
track_via $m_left $b_track
hv::strap $b_strap $m_left [via_x $co_n 0]

# CI
# The NMOS data column of xn rises to the 1.68 track, under the B riser of the
# same column.
hv::via1 $xn_right $low_via
riser $xn_right $low_via $ci_track
track_via $xn_right $ci_track
line $ci_track $xn_right [centre $ci_pad]

# X, PMOS SIDE
# The PMOS data column of S takes x from the high strap.
set s_right [via_x $s_p 1]
hv::via1 $s_right $x_strap
run $x_strap $s_right $x_column

# X MULTIPLEXER, PMOS
# XP1 passes CI to x while A is 0. Nothing outside this block draws on the
# device or its wiring.
set x_p [hv::device sg13_hv_pmos 4.475 [expr {[hv::value pact_top] - 1.60}] w 1.60 l 0.40]
hv::join_gates $x_n $x_p
set x_left [via_x $x_p 0]
line $ci_track [centre $ci_pad] $x_left
track_via $x_left $ci_track
riser $x_left $ci_track $high_via
hv::via1 $x_left $high_via
hv::via1 $x_column $high_via
