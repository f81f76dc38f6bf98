Ledra channel switch from B to C while running
* ==============================================================================
* select.sp  sel from B to C with the bits 5 ns apart
* ==============================================================================

* Channel B runs at 0.25 V, then sel1 rises and sel0 falls 5 ns later, so
* code 3 shows for 5 ns before channel C at 0.40 V. Windows are in periods of
* ss_cold: four at 0.25 V (1.4 us) before the switch and ten at 0.40 V
* (0.9 us) after it.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u
.param t_sw   = 6u
.param skew   = 5n

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 0.15
vvin_b vin_b_s 0 0.25
vvin_c vin_c_s 0 0.40
vsel0  sel0_s  0 pwl(0 {vdd} {t_sw+skew} {vdd} {t_sw+skew+1n} 0)
vsel1  sel1_s  0 pwl(0 0 {t_sw} 0 {t_sw+1n} {vdd})

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(sel0_s) v(sel1_s) v(xdut.xcore.active)
tran 2n 15.5u
wrdata select.dat v(fout) v(en) v(sel0_s) v(sel1_s) v(xdut.xcore.active)
.endc
.end
