* hv_fa_mirror_1 at tt, A up and down under B = CI = 0, 180 ps input slew (20% to 80%) and 100 fF on S, 1 ps step
.lib "@MODELS@" mos_tt
.include "@NETLIST@"
.temp 25

VDD vdd 0 3.3
VSS vss 0 0
* 0% to 100% in 0.3 ns
VA a 0 pwl(0 0 1.00025n 0 1.30025n 3.3 8.00025n 3.3 8.30025n 0)
X1 a vss vss s co vdd vss hv_fa_mirror_1
C1 s 0 100f

.tran 1p 15.0005n 0 1p
.meas tran delay_rise trig v(a) val=1.65 rise=1 targ v(s) val=1.65 rise=1
.meas tran delay_fall trig v(a) val=1.65 fall=1 targ v(s) val=1.65 fall=1
.meas tran slew_rise trig v(s) val=0.66 rise=1 targ v(s) val=2.64 rise=1
.meas tran slew_fall trig v(s) val=2.64 fall=1 targ v(s) val=0.66 fall=1
.end
