* hv_fa_mirror_1 at tt, B rising with A at 0 and CI at 1 (001 to 011), S timed from the ramp's 50% point
.lib "@MODELS@" mos_tt
.include "@EXTRACTED@/hv_buf_2.spice"
.include "@EXTRACTED@/hv_inv_1.spice"
.include "@EXTRACTED@/hv_fa_mirror_1.spice"
.temp 25

VDD vdd 0 3.3
VSS vss 0 0
* 0% to 100% in 0.1 ns
VA ra 0 0
VB rb 0 pwl(0 0 10.0004n 0 10.1004n 3.3)
VC rc 0 3.3
XBA ra a vdd vss hv_buf_2
XBB rb b vdd vss hv_buf_2
XBC rc c vdd vss hv_buf_2
X1 a b c s co vdd vss hv_fa_mirror_1
XS1 s s1 vdd vss hv_inv_1
XS2 s s2 vdd vss hv_inv_1
XS3 s s3 vdd vss hv_inv_1
XS4 s s4 vdd vss hv_inv_1
XC1 co c1 vdd vss hv_inv_1
XC2 co c2 vdd vss hv_inv_1
XC3 co c3 vdd vss hv_inv_1
XC4 co c4 vdd vss hv_inv_1

.tran 1p 20.1004n 0 5p
.meas tran delay_fall trig v(rb) val=1.65 rise=1 targ v(s) val=1.65 fall=1
.end
