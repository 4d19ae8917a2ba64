hv::begin hv_buf_2 3.36
hv::rails
hv::nwell

# DEVICES
# The first stage is drawn mirrored, its output on the left, so that it shares
# its rail column with the second stage's first finger.
lassign [hv::chain 0.335 3 0.80 1.60] first finger_1 finger_2
lassign $first n0 p0
lassign $finger_1 n1 p1
lassign $finger_2 n2 p2
foreach device [list $n0 $p0 $n2 $p2] {
    hv::to_rail $device 1
}

# INPUT
# The contact sits on the right of the first gate to keep M1.b from the net1
# column.
lassign [lindex [dict get $n0 gates] 0] gx1 gy1 gx2 gy2
lassign [hv::poly_contact [expr {$gx2 - 0.30}] 2.37] ax1 ay1 ax2 ay2
hv::draw metal1 $ax1 $ay1 1.31 $ay2
hv::pin A metal1 $ax1 $ay1 1.31 $ay2 input signal

# NET1
lassign [lindex [dict get $n0 columns] 0] nx1 ny1 nx2 ny2
lassign [lindex [dict get $p0 columns] 0] px1 py1 px2 py2
hv::draw metal1 $nx1 $ny1 $nx2 $py2
lassign [hv::gate_contact $n1 1.53] cx1 cy1 cx2 cy2
hv::draw metal1 $nx1 $cy1 $cx2 $cy2

# Second stage gates, joined under the output column. The poly reaches down
# to the NMOS gate ends, because a gap left above them is a Gat.b notch.
set bottom [lindex [dict get $n1 gates] 0 3]
set right [lindex [dict get $p2 gates] 0 2]
hv::draw poly $cx1 $bottom $right $cy2

# OUTPUT
lassign [lindex [dict get $n1 columns] 1] nx1 ny1 nx2 ny2
lassign [lindex [dict get $p1 columns] 1] px1 py1 px2 py2
hv::draw metal1 $nx1 $ny1 $nx2 $py2
hv::pin X metal1 $nx1 $ny1 $nx2 $py2 output signal
