* Ledra inl: staircase from 0.10 V to 0.45 V on each channel

* The selected input steps through eight levels while the unselected inputs
* sit at 0.225 V and 0.375 V, which no step equals.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* Each level lasts step_periods periods, scaled from the period measured at
* 0.10 V by 0.10 V over the level. The probe must hold three rising edges at
* 0.10 V at the slowest corner (ss_hot, about 3.9 us a period).
.csparam t_en         = 0.2u
.csparam t_probe      = 14u
.csparam step_periods = 7.8

* ------------------------------------------------------------------------------
* Channel routing, altered between runs
* ------------------------------------------------------------------------------
* ngspice evaluated the braces of a B-source input wrongly at ff_hot, so the
* inputs are plain sources whose levels follow the select parameters. The
* selected input and the staircase record start at 0.10 V, and each later
* level is added to their PWL as the run reaches it.
.param sel_a  = 1
.param sel_b  = 0
.param sel_c  = 0
.param idle_a = {0.225*sel_b + 0.375*sel_c}
.param idle_b = {0.375*sel_a + 0.225*sel_c}
.param idle_c = {0.225*sel_a + 0.375*sel_b}
.func lev(selected, idle) {selected*0.10 + (1 - selected)*idle}
vstair stair   0 pwl(0 0.10 1 0.10)
vvin_a vin_a_s 0 pwl(0 {lev(sel_a, idle_a)} 1 {lev(sel_a, idle_a)})
vvin_b vin_b_s 0 pwl(0 {lev(sel_b, idle_b)} 1 {lev(sel_b, idle_b)})
vvin_c vin_c_s 0 pwl(0 {lev(sel_c, idle_c)} 1 {lev(sel_c, idle_c)})
vsel0  sel0_s  0 {vdd*sel_b}
vsel1  sel1_s  0 {vdd*sel_c}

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
compose levels values 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45

foreach channel a b c
  strcmp is_b $channel b
  strcmp is_c $channel c
  if $is_b = 0
    alterparam sel_a = 0
    alterparam sel_b = 1
  end
  if $is_c = 0
    alterparam sel_b = 0
    alterparam sel_c = 1
  end
  reset

  * first level, long enough to measure its period
  delete all
  save v(fout) v(stair) v(en) v(vdd)
  stop when time > $&t_probe
  tran 2n 1
  let vh = v(vdd)[0]/2
  meas tran t_second when v(fout)=$&vh rise=2
  meas tran t_third  when v(fout)=$&vh rise=3
  let period_low = t_third - t_second
  let t_end = t_en + step_periods*period_low
  if t_end > t_probe
    delete all
    save v(fout) v(stair) v(en) v(vdd)
    stop when time > $&t_end
    resume
  end

  * later levels
  let step = 1
  while step < length(levels)
    let t_now  = time[length(time) - 1]
    let t_from = t_now + 1n
    let t_to   = t_now + 2n
    let v_from = levels[step - 1]
    let v_to   = levels[step]
    alter vstair pwl = [ 0 $&v_from $&t_from $&v_from $&t_to $&v_to ]
    alter vvin_$channel pwl = [ 0 $&v_from $&t_from $&v_from $&t_to $&v_to ]
    let t_end = t_now + step_periods*period_low*levels[0]/v_to
    delete all
    save v(fout) v(stair) v(en) v(vdd)
    stop when time > $&t_end
    resume
    let step = step + 1
  end
  wrdata inl_{$channel}.dat v(fout) v(stair) v(en)
end
.endc
.end
