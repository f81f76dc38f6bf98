Ledra code 3 held on sel
* ==============================================================================
* hold.sp  sel from 2 to 3 for 1 us and back, channel C at full scale
* ==============================================================================

* Channel C runs at 0.45 V, so its own frequency is the full scale of the
* shift. sel0 is high from t_hold for 1 us. Windows are in full-scale periods
* of ss_cold (0.8 us): seven before code 3 and five after it.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u
.param t_hold = 6u
.param t_code = 1u

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 0.20
vvin_b vin_b_s 0 0.35
vvin_c vin_c_s 0 0.45
vsel0  sel0_s  0 pwl(0 0 {t_hold} 0 {t_hold+1n} {vdd} {t_hold+t_code} {vdd} {t_hold+t_code+1n} 0)
vsel1  sel1_s  0 {vdd}

* Gear integration with 1 ns steps. At 2 ns the periods scatter by 0.3 %, which
* hides a shift over the two periods that code 3 spans.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(sel0_s) v(xdut.xcore.active)
tran 1n 11u
wrdata hold.dat v(fout) v(en) v(sel0_s) v(xdut.xcore.active)
.endc
.end
