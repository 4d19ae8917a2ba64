hv::begin hv_tielo 1.44
hv::rails
hv::nwell

# DEVICES
lassign [hv::pair 0.155 0.80 0.50] n p
hv::to_rail $n 0
hv::to_rail $p 0

# DIODE NODE
lassign [lindex [dict get $p columns] 1] px1 py1 px2 py2
lassign [hv::gate_contact $p 2.37] cx1 cy1 cx2 cy2
hv::draw metal1 $px1 $cy1 $px2 $py2
hv::draw metal1 $cx1 $cy1 $px2 $cy2

# OUTPUT
lassign [lindex [dict get $n columns] 1] nx1 ny1 nx2 ny2
hv::draw metal1 $nx1 $ny1 1.31 $ny2
hv::pin LO metal1 $nx1 $ny1 1.31 $ny2 output signal
