Ledra enable toggled while running
* ==============================================================================
* enable.sp  en low for 2 us while the channel runs, then high again
* ==============================================================================

* Channel A at 0.45 V, unselected inputs at 0.20, 0.35 and 0.10 V. Windows are in
* full-scale periods of ss_cold (0.8 us). en is high for eleven periods, low
* for 2 us and high again for ten periods. The two high phases are equal
* because the drive's enable is a pulse source.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 0.45
vvin_b vin_b_s 0 0.20
vvin_c vin_c_s 0 0.35
vvin_d vin_d_s 0 0.10
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

.csparam supply = {vdd}
.csparam t_on   = 0.2u
.csparam t_high = 9u
.csparam t_low  = 2u
.csparam t_stop = 20u

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en)

* the drive's single enable edge becomes a pulse train
let period = t_high + t_low
alter @ven[pulse] = [ 0 $&supply $&t_on 1n 1n $&t_high $&period ]
tran 2n $&t_stop
wrdata enable.dat v(fout) v(en)
.endc
.end
