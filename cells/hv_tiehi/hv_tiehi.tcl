hv::begin hv_tiehi 1.44
hv::rails
hv::nwell

# DEVICES
lassign [hv::pair 0.155 0.50 1.60] n p
hv::to_rail $n 0
hv::to_rail $p 0

# DIODE NODE
lassign [lindex [dict get $n columns] 1] nx1 ny1 nx2 ny2
lassign [hv::gate_contact $p 1.95] cx1 cy1 cx2 cy2
hv::draw metal1 $nx1 $ny1 $nx2 $cy2
hv::draw metal1 $cx1 $cy1 $nx2 $cy2

# OUTPUT
lassign [lindex [dict get $p columns] 1] px1 py1 px2 py2
hv::draw metal1 $px1 $py1 1.31 $py2
hv::pin HI metal1 $px1 $py1 1.31 $py2 output signal
