* Ledra transfer: full-scale frequency of each channel

* Each channel in turn is selected at 0.45 V while the other two inputs sit at
* 0.20 V and 0.35 V, rotated with the select so that no two inputs are equal.
* Channel C is then run again with its two unselected levels exchanged.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u
.param t_b    = 9u
.param t_c    = 17u
.param t_swap = 25u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Inputs and select
* ------------------------------------------------------------------------------
vvin_a vin_a_s 0 pwl(0 0.45 {t_b} 0.45 {t_b+1n} 0.35 {t_c} 0.35 {t_c+1n} 0.20 {t_swap} 0.20 {t_swap+1n} 0.35)
vvin_b vin_b_s 0 pwl(0 0.20 {t_b} 0.20 {t_b+1n} 0.45 {t_c} 0.45 {t_c+1n} 0.35 {t_swap} 0.35 {t_swap+1n} 0.20)
vvin_c vin_c_s 0 pwl(0 0.35 {t_b} 0.35 {t_b+1n} 0.20 {t_c} 0.20 {t_c+1n} 0.45)
vsel0  sel0_s  0 pwl(0 0 {t_b} 0 {t_b+1n} {vdd} {t_c} {vdd} {t_c+1n} 0)
vsel1  sel1_s  0 pwl(0 0 {t_c} 0 {t_c+1n} {vdd})

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
save v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s)
tran 2n 33u
set wr_singlescale
set wr_vecnames
wrdata transfer.dat v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s)
.endc
.end
