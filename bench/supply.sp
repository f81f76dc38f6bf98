* Ledra supply: frequency shift from 1.62 V to 1.98 V at 0.3 V input

* Channel A is run at 0.45 V at the corner's own supply for full scale, then
* at 0.30 V at both supply ends. The unselected inputs sit at 0.15 V,
* 0.40 V and 0.25 V.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u
.param vsel   = 0.45

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 {vsel}
vvin_b vin_b_s 0 0.15
vvin_c vin_c_s 0 0.40
vvin_d vin_d_s 0 0.25
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* Each run lasts run_periods periods from en. The figures skip two periods
* after en and take two, so a run needs five rising edges, and the first
* comes up to one period after en. The probes must hold three rising edges
* at the slowest corner (ss_hot, about 0.86 us a period at full scale and
* 1.3 us at 0.30 V).
.csparam t_en        = 0.2u
.csparam probe_full  = 3.5u
.csparam probe_mid   = 5u
.csparam run_periods = 6.0

* At the default truncation-error tolerance (trtol=7) a 2 ns run read full
* scale 0.5 % above a 1 ns run, and the error sits at the latch edges, not on
* the ramps. trtol=1 at 2 ns agrees with a 0.5 ns run to 0.02 %, closer than
* a 1 ns run at the default tolerance, and costs less. Gear integration,
* because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach case full low high
  strcmp is_low $case low
  strcmp is_high $case high
  let t_probe = probe_full
  if $is_low = 0
    alterparam vsel = 0.30
    alterparam vdd = 1.62
    reset
    let t_probe = probe_mid
  end
  if $is_high = 0
    alterparam vdd = 1.98
    reset
    let t_probe = probe_mid
  end

  * run to the probe, then to run_periods of the measured period
  delete all
  save v(fout) v(en) v(vdd)
  stop when time > $&t_probe
  tran 2n 1
  let vh = v(vdd)[0]/2
  meas tran t_second when v(fout)=$&vh rise=2
  meas tran t_third  when v(fout)=$&vh rise=3
  let t_end = t_en + run_periods*(t_third - t_second)
  if t_end > t_probe
    delete all
    save v(fout) v(en) v(vdd)
    stop when time > $&t_end
    resume
  end
  wrdata supply_{$case}.dat v(fout) v(en)
end
.endc
.end
