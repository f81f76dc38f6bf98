Ledra inputs outside the range
* ==============================================================================
* range.sp  Channel A at 0.05 V and 0.50 V, each time back to 0.30 V
* ==============================================================================

* Windows are in periods of ss_cold: three at 0.30 V (1.2 us) before leaving
* the range, two at 0.05 V (7 us), ten at 0.30 V after each return, and four
* at 0.50 V (0.75 us).

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u
.param t_low  = 4u
.param t_back = 19u
.param t_high = 31u
.param t_ret  = 34u

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 pwl(0 0.30 {t_low} 0.30 {t_low+1n} 0.05 {t_back} 0.05 {t_back+1n} 0.30
+ {t_high} 0.30 {t_high+1n} 0.50 {t_ret} 0.50 {t_ret+1n} 0.30)
vvin_b vin_b_s 0 0.20
vvin_c vin_c_s 0 0.35
vvin_d vin_d_s 0 0.10
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(vin_a_s)
tran 2n 46u
wrdata range.dat v(fout) v(en) v(vin_a_s)
.endc
.end
