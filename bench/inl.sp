* Ledra inl: staircase from 0.10 V to 0.45 V on each channel

* The selected input steps through eight levels while each unselected input
* sits at a level of its own (A 0.125 V, B 0.225 V, C 0.325 V, D 0.425 V),
* which no step equals.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* Each level lasts its periods, scaled from the period measured at 0.10 V by
* 0.10 V over the level. The figures take two periods after skipping one, so
* a level needs four rising edges after its change. The first level holds the
* start-up from en as well and skips one period more, and its first edge
* comes 0.54 to 0.57 periods after en at the four corners. The loop delay
* stretches the period at 0.45 V by about 2 % over the scaled one, which the
* later levels' 4.4 periods cover. The probe must hold three rising edges at
* 0.10 V at the slowest corner (ss_hot, about 3.9 us a period).
.csparam t_en          = 0.2u
.csparam t_probe       = 14u
.csparam first_periods = 5.4
.csparam step_periods  = 4.4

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
.param sel_d  = 0
.func lev(selected, idle) {selected*0.10 + (1 - selected)*idle}
vstair stair   0 pwl(0 0.10 1 0.10)
vvin_a vin_a_s 0 pwl(0 {lev(sel_a, 0.125)} 1 {lev(sel_a, 0.125)})
vvin_b vin_b_s 0 pwl(0 {lev(sel_b, 0.225)} 1 {lev(sel_b, 0.225)})
vvin_c vin_c_s 0 pwl(0 {lev(sel_c, 0.325)} 1 {lev(sel_c, 0.325)})
vvin_d vin_d_s 0 pwl(0 {lev(sel_d, 0.425)} 1 {lev(sel_d, 0.425)})
vsel0  sel0_s  0 {vdd*(sel_b + sel_d)}
vsel1  sel1_s  0 {vdd*(sel_c + sel_d)}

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

foreach channel a b c d
  strcmp is_b $channel b
  strcmp is_c $channel c
  strcmp is_d $channel d
  if $is_b = 0
    alterparam sel_a = 0
    alterparam sel_b = 1
  end
  if $is_c = 0
    alterparam sel_b = 0
    alterparam sel_c = 1
  end
  if $is_d = 0
    alterparam sel_c = 0
    alterparam sel_d = 1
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
  let t_end = t_en + first_periods*period_low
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
