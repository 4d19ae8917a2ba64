* hv_inv_1 at tt, one falling input edge of 180 ps (20% to 80%) into 18 fF
.lib "@MODELS@" mos_tt
.include "@NETLIST@"
.temp 25
.option method=gear

VDD vdd 0 3.3
VSS vss 0 0
* 0% to 100% in 0.3 ns
VA a 0 pwl(0 3.3 1n 3.3 1.3n 0)
X1 a y vdd vss hv_inv_1
C1 y 0 18f

.tran 1p 6.0003n 0 5p
.meas tran delay_rise trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1
.meas tran supply_charge integ i(vdd) from=0.9n to=6n
.meas tran energy_rise param='-3.3 * supply_charge - 18f * 3.3 * 3.3'
.end
