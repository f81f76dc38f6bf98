* Ledra startup: periods from enable to a settled frequency

* Four cases, the first two on channel A and the last two on channel D:
*   low    A at 0.10 V, counted from en
*   full   A at 0.45 V, counted from en
*   vref   D at 0.45 V, vref rising 2 us after en, counted from vref at 0.5 V
*   preset D at 0.45 V, en high with both capacitors preset to 1 V at time zero
* The unselected inputs sit at 0.30 V (A), 0.25 V (B), 0.40 V (C) and
* 0.15 V (D).

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.5u
.param vsel   = 0.10
.param preset = 0
.param on_d   = 0

.include spice/ledra.spice
.include bench/drive.spice

vvin_a vin_a_s 0 {vsel*(1 - on_d) + 0.30*on_d}
vvin_b vin_b_s 0 0.25
vvin_c vin_c_s 0 0.40
vvin_d vin_d_s 0 {vsel*on_d + 0.15*(1 - on_d)}
vsel0  sel0_s  0 {vdd*on_d}
vsel1  sel1_s  0 {vdd*on_d}

* held capacitors sit at zero in reset, so a zero preset changes nothing
.ic v(xdut.xcore.xanalog.xosc.c1)={preset} v(xdut.xcore.xanalog.xosc.c2)={preset}

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* Each case runs to its periods after its origin (en, vref rising, or time
* zero for the preset case). The period is taken after the origin, because
* fout can toggle fast while vref is low. The probes must hold three rising
* edges after the origin at the slowest corner (ss_hot, about 3.9 us a period
* at 0.10 V, 0.86 us at 0.45 V).
.csparam t_en         = 0.5u
.csparam probe_low    = 14u
.csparam probe_full   = 3.5u
.csparam probe_vref   = 6.5u
.csparam low_periods  = 11.5
.csparam full_periods = 15.5

* 2 ns steps read the period up to 0.5 % short, far below what moves a
* period count or the supply current. Gear integration, because trapezoidal
* ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach case low full vref preset
  strcmp is_low $case low
  strcmp is_full $case full
  strcmp is_vref $case vref
  strcmp is_preset $case preset
  if $is_low = 0
    let t_probe = probe_low
    let t_origin = t_en
    let periods = low_periods
  end
  if $is_full = 0
    alterparam vsel = 0.45
    reset
    let t_probe = probe_full
    let periods = full_periods
  end
  if $is_vref = 0
    alterparam on_d = 1
    alterparam vref0 = 0
    alterparam t_vref = 2.5u
    reset
    let t_probe = probe_vref
    let t_origin = 2.5u
  end
  if $is_preset = 0
    alterparam vref0 = 0.5
    alterparam t_vref = 1u
    alterparam en0 = 1
    alterparam preset = 1
    reset
    let t_probe = probe_full
    let t_origin = 0
  end

  * run to the probe, then to the case's periods of the measured period
  delete all
  save v(fout) v(en) v(vref) v(vdd)
  stop when time > $&t_probe
  tran 2n 1
  let vh = v(vdd)[0]/2
  meas tran t_second when v(fout)=$&vh rise=2 td=$&t_origin
  meas tran t_third  when v(fout)=$&vh rise=3 td=$&t_origin
  let t_end = t_origin + periods*(t_third - t_second)
  if t_end > t_probe
    delete all
    save v(fout) v(en) v(vref) v(vdd)
    stop when time > $&t_end
    resume
  end
  wrdata startup_{$case}.dat v(fout) v(en) v(vref)
end
.endc
.end
