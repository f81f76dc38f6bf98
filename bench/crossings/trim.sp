Ledra trim codes 0 and 63 at 0.3 V
* ==============================================================================
* trim.sp  Channel A at 0.3 V with codes 0, 32 and 63, and full scale
* ==============================================================================

* Full scale is channel A at 0.45 V and code 32. Each run skips three periods
* and measures four, about eight periods of 1.35 us at code 0 and ss_cold.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u
.param vsel   = 0.45

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 {vsel}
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
save v(fout) v(en)
tran 2n 7.5u
wrdata trim_fs.dat v(fout) v(en)

alterparam vsel = 0.30
foreach code 32 0 63
  alterparam code_a = $code
  reset
  tran 2n 11.5u
  wrdata trim_{$code}.dat v(fout) v(en)
end
.endc
.end
