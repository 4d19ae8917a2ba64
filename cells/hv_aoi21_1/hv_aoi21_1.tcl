hv::begin hv_aoi21_1 3.36
hv::rails
hv::nwell

# DEVICES
# Gates A1, A2, B1 from the left. NMOS: Y, n1, VSS, Y. PMOS: p, VDD, p, Y.
lassign [hv::chain 0.155 3 1.00 1.60] pair_a1 pair_a2 pair_b1
lassign $pair_a1 n0 p0
lassign $pair_a2 n1 p1
lassign $pair_b1 n2 p2
hv::to_rail $n1 1
hv::to_rail $p0 1

# INPUTS
# Pads on the middle track, each stretched to a Metal2 track; pins in port
# order, each on its gate.
set gates [list $n0 $n1 $n2]
set sides {right right left}
foreach pin {A1 A2 B1} gate {0 1 2} {
    set pad [hv::gate_contact [lindex $gates $gate] 1.95]
    set box [hv::reach_track $pad [lindex $sides $gate]]
    hv::draw_box metal1 $box
    hv::pin $pin metal1 {*}$box input signal
}

# Y
# The left NMOS column reaches the output over the first track of the gap.
lassign [lindex [dict get $n0 columns] 0] lx1 ly1 lx2 ly2
lassign [lindex [dict get $n2 columns] 1] nx1 ny1 nx2 ny2
lassign [lindex [dict get $p2 columns] 1] px1 py1 px2 py2
hv::draw metal1 $lx1 $ly2 $lx2 1.76
hv::draw metal1 $lx1 1.60 $nx2 1.76
hv::draw metal1 $nx1 $ny1 $nx2 $py2
hv::pin Y metal1 $px1 $py1 $px2 $py2 output signal

# P
# PMOS columns 0 and 2 over the third track of the gap
lassign [lindex [dict get $p0 columns] 0] ax1 ay1 ax2 ay2
lassign [lindex [dict get $p1 columns] 1] bx1 by1 bx2 by2
hv::draw metal1 $ax1 2.44 $ax2 $ay1
hv::draw metal1 $bx1 2.44 $bx2 $by1
hv::draw metal1 $ax1 2.44 $bx2 2.60
