* Ledra current: mean supply current at full-scale input

* Channel A at 0.45 V, unselected inputs at 0.20 V and 0.35 V, with the period
* counter as kit cells, clocked at 20 MHz and running from the start. The mean
* is taken over ten periods, from the fifth rising edge of fout.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u
.param run0   = 1

.include spice/ledra.spice
.include bench/drive_macro.spice

vvin_a vin_a_s 0 0.45
vvin_b vin_b_s 0 0.20
vvin_c vin_c_s 0 0.35
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* The run ends 15.7 periods after en, from the period measured by the probe,
* which must hold three rising edges at the slowest corner.
.csparam t_en         = 0.2u
.csparam t_probe      = 3.5u
.csparam run_periods  = 15.7

* 2 ns steps read the period up to 0.5 % short, far below what moves a
* period count or the supply current. Gear integration, because trapezoidal
* ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
save v(fout) v(vdd) i(vsupply)
stop when time > $&t_probe
tran 2n 1
let half = v(vdd)[0]/2
meas tran t_second when v(fout)=$&half rise=2
meas tran t_third  when v(fout)=$&half rise=3
let t_end = t_en + run_periods*(t_third - t_second)
delete all
save v(fout) v(vdd) i(vsupply)
stop when time > $&t_end
resume
meas tran t_first when v(fout)=$&half rise=5
meas tran t_last  when v(fout)=$&half rise=15
meas tran i_mean avg i(vsupply) from=$&t_first to=$&t_last
let idd = -i_mean*1e6
echo "idd_ua = $&idd"
.endc
.end
