hv::begin hv_fa_mirror_1 13.92
hv::rails
hv::nwell

# Left to right: CO inverter, carry strip, sum strip, S inverter. Both strips
# are one diffusion each, gates at 0.83 um; NMOS and PMOS L = 0.45 so that the
# pitches agree. Gap tracks: A at 1.68, B at 2.10, CI at 2.52.
#   carry PMOS  VDD -A- w -B- con -CI- x -A- VDD -B- x
#   sum PMOS    sn -CI- v -B- u -A- VDD -A- z -B- VDD -CI- z -con- sn
# NMOS mirror these with VSS.

# DEVICES
lassign [hv::pair 0.155 0.60 1.20] co_n co_p
set carry [hv::chain 1.50 5 1.00 1.60 0.45 0.45]
set sum [hv::chain 6.20 7 1.00 1.60 0.45 0.45]
lassign [hv::pair 12.55 0.60 1.60] s_n s_p

proc column_box {strip k side} {
    lassign [hv::chain_column $strip $k $side] device index
    return [lindex [dict get $device columns] $index]
}
proc column_x {strip k} {
    lassign [hv::chain_column $strip $k 0] device index
    return [hv::column_x $device $index]
}
proc gate {strip k} {
    return [lindex $strip $k 0]
}

# RAILS
hv::to_rail $co_n 1
hv::to_rail $co_p 1
hv::to_rail $s_n 0
hv::to_rail $s_p 0
foreach {strip k} [list $carry 0 $carry 4 $sum 3 $sum 5] {
    foreach side {0 1} {
        hv::to_rail {*}[hv::chain_column $strip $k $side]
    }
}

# INPUTS
# One pad a gate; the first pad of each input is stretched to a Metal2 track
# and carries the pin.
proc pad {device track {shift 0}} {
    lassign [lindex [dict get $device gates] 0] gx1 gy1 gx2 gy2
    return [hv::poly_contact [expr {$gx1 + $shift}] [expr {$track - 0.15}]]
}
foreach {pin track pads} [list \
        A  1.68 [list [gate $carry 0] 0 [gate $carry 3] 0 [gate $sum 2] 0 [gate $sum 3] 0] \
        B  2.10 [list [gate $carry 1] 0 [gate $carry 4] 0 [gate $sum 1] 0 [gate $sum 4] 0] \
        CI 2.52 [list [gate $carry 2] 0.15 [gate $sum 0] 0 [gate $sum 5] 0]] {  ;# first CI pad clear of con
    set boxes {}
    foreach {device shift} $pads {
        lappend boxes [pad $device $track $shift]
    }
    lassign [lindex $boxes 0] fx1
    lassign [lindex $boxes end] lx1 ly1 lx2
    hv::draw metal1 $fx1 [expr {$track - 0.08}] $lx2 [expr {$track + 0.08}]
    set box [hv::reach_track [lindex $boxes 0] [dict get {A right B left CI right} $pin]]
    hv::draw_box metal1 $box
    hv::pin $pin metal1 {*}$box input signal
}

# S
lassign [lindex [dict get $s_n columns] 1] nx1 ny1 nx2 ny2
lassign [lindex [dict get $s_p columns] 1] px1 py1 px2 py2
set box [hv::reach_track [list $nx1 $ny1 $nx2 $py2] right]
hv::draw_box metal1 $box
hv::pin S metal1 {*}$box output signal

# CO
lassign [lindex [dict get $co_n columns] 0] nx1 ny1 nx2 ny2
lassign [lindex [dict get $co_p columns] 0] px1 py1 px2 py2
set box [hv::reach_track [list $nx1 $ny1 $nx2 $py2] left]
hv::draw_box metal1 $box
hv::pin CO metal1 {*}$box output signal

# CON
# PMOS column 2 of the carry reaches the CO inverter's gate over the CI track;
# Metal2 joins its NMOS column and the sum's con gate.
lassign [column_box $carry 2 1] cx1 cy1 cx2 cy2
set co_pad [pad $co_n 2.52 0.12]
hv::draw metal1 $cx1 2.44 $cx2 $cy1
hv::draw metal1 [lindex $co_pad 0] 2.44 $cx2 2.60
set con_x [column_x $carry 2]
hv::via1 $con_x 0.90
hv::via1 $con_x 3.31
lassign [pad [gate $sum 6] 2.52] sx1 sy1 sx2 sy2
set stub_x [format %.3f [expr {($sx1 + $sx2) / 2.0}]]
hv::via1 $stub_x 2.52
hv::draw metal2 [expr {$con_x - 0.10}] 0.755 [expr {$con_x + 0.10}] 3.41
hv::draw metal2 [expr {$con_x - 0.10}] 3.21 [expr {$stub_x + 0.10}] 3.41
hv::draw metal2 [expr {$stub_x - 0.10}] 2.375 [expr {$stub_x + 0.10}] 3.41

# STRAP HEIGHTS
# Metal2 keeps 0.57 um from both cell edges: the block's via stacks on the
# rails carry Metal2 to 0.36 um inside the cell, and M2.b is 0.21 um.
set low_strap 0.715
set high_strap 4.30
set z_straps {1.185 3.80}

# SN
# The sum's last column crosses the gap and feeds the S inverter; Metal2
# straps bring in its first column.
lassign [column_box $sum 7 0] ex1 ey1 ex2 ey2
lassign [column_box $sum 7 1] fx1 fy1 fx2 fy2
hv::draw metal1 $ex1 $ey1 $ex2 $fy2
lassign [hv::gate_contact $s_p 1.95] gx1 gy1 gx2 gy2
hv::draw metal1 $ex1 $gy1 $gx2 $gy2
foreach y [list $low_strap $high_strap] {
    hv::strap $y [column_x $sum 0] [column_x $sum 7]
}

# X, Z
foreach y [list $low_strap $high_strap] {
    hv::strap $y [column_x $carry 3] [column_x $carry 5]
}
foreach y $z_straps {
    hv::strap $y [column_x $sum 4] [column_x $sum 6]
}
