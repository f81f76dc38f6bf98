* Ledra startup: periods from enable to a settled frequency

* Four cases on channel A, unselected inputs at 0.25 V and 0.40 V:
*   low    0.10 V, counted from en
*   full   0.45 V, counted from en
*   vref   0.45 V, vref rising 2 us after en, counted from vref at 0.5 V
*   preset 0.45 V, en high with both capacitors preset to 1 V at time zero

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.5u
.param vsel   = 0.10
.param preset = 0

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 {vsel}
vvin_b vin_b_s 0 0.25
vvin_c vin_c_s 0 0.40
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* held capacitors sit at zero in reset, so a zero preset changes nothing
.ic v(xdut.xcore.xosc.c1)={preset} v(xdut.xcore.xosc.c2)={preset}

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(vref)
tran 2n 45u
wrdata startup_low.dat v(fout) v(en) v(vref)

alterparam vsel = 0.45
reset
tran 2n 14u
wrdata startup_full.dat v(fout) v(en) v(vref)

alterparam vref0 = 0
alterparam t_vref = 2.5u
reset
tran 2n 16u
wrdata startup_vref.dat v(fout) v(en) v(vref)

alterparam vref0 = 0.5
alterparam t_vref = 1u
alterparam en0 = 1
alterparam preset = 1
reset
tran 2n 14u
wrdata startup_preset.dat v(fout) v(en) v(vref)
.endc
.end
