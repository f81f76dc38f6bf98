* Ledra supply: frequency shift from 1.62 V to 1.98 V at 0.3 V input

* Channel A is run at 0.45 V at the corner's own supply for full scale, then
* at 0.30 V at both supply ends. The unselected inputs sit at 0.15 V
* and 0.40 V.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u
.param vsel   = 0.45

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 {vsel}
vvin_b vin_b_s 0 0.15
vvin_c vin_c_s 0 0.40
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en)
tran 2n 9u
wrdata supply_full.dat v(fout) v(en)
alterparam vsel = 0.30
alterparam vdd = 1.62
reset
tran 2n 12u
wrdata supply_low.dat v(fout) v(en)
alterparam vdd = 1.98
reset
tran 2n 12u
wrdata supply_high.dat v(fout) v(en)
.endc
.end
