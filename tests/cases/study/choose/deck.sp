* study bench: hv_aoi21_1, tt, 4 vectors, period 1.4 ns, max step 20p
VRAMP_A1 ramp_a1 0 dc 0 pwl(0 3.3 1.4004n 3.3 1.5004n 0.0)
VRAMP_A2 ramp_a2 0 dc 0 pwl(0 0.0 2.8004n 0.0 2.9004n 3.3)
VRAMP_B1 ramp_b1 0 dc 0 pwl(0 3.3 4.2004n 3.3 4.3004n 0.0)
.control
tran 1p 5.7004n 0 20p
.endc
.end
