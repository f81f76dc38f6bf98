* ==============================================================================
* change.spice  One select or trim change while the channel runs
* ==============================================================================

* The deck sets the four input levels, each sel bit before and after the
* change with its delay from the change, write_trim (1 writes channel C's
* code from 0 to 63 at the change), and its windows below.

* ------------------------------------------------------------------------------
* Inputs and select
* ------------------------------------------------------------------------------
* A PWL source sets its next breakpoint only once the run passes the last
* one, so a changing pin starts with a corner 10 ns after the first look.
* The change written over it at the look then gets breakpoints on its edges.
.param t_hold = {look_before + 10n}

vvin_a vin_a_s 0 {level_a}
vvin_b vin_b_s 0 {level_b}
vvin_c vin_c_s 0 {level_c}
vvin_d vin_d_s 0 {level_d}
vsel0  sel0_s  0 pwl(0 {vdd*sel0_before} {t_hold} {vdd*sel0_before} 1 {vdd*sel0_before})
vsel1  sel1_s  0 pwl(0 {vdd*sel1_before} {t_hold} {vdd*sel1_before} 1 {vdd*sel1_before})

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* The run goes to the first look and places the change periods_before
* periods of the first channel after en, or just after the look if that
* comes later. It then goes to the second look and ends periods_after periods
* of the new setting after the change. Each look must hold three rising
* edges at the slowest corner (ss_hot).
.csparam supply         = {vdd}
.csparam t_en           = {t_en}
.csparam t_hold         = {t_hold}
.csparam look_before    = {look_before}
.csparam look_after     = {look_after}
.csparam periods_before = {periods_before}
.csparam periods_after  = {periods_after}
.csparam sel0_before    = {sel0_before}
.csparam sel0_after     = {sel0_after}
.csparam sel0_delay     = {sel0_delay}
.csparam sel1_before    = {sel1_before}
.csparam sel1_after     = {sel1_after}
.csparam sel1_delay     = {sel1_delay}
.csparam write_trim     = {write_trim}

* 2 ns steps keep the period within 0.3 % of a 1 ns run at half the cost. Gear
* integration, because trapezoidal ringing on the latch at 2 ns skipped a ramp.
.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* channel C's code pins held at code 0 until the write
if write_trim = 1
  alter vtc0 pwl = [ 0 0 $&t_hold 0 1 0 ]
  alter vtc1 pwl = [ 0 0 $&t_hold 0 1 0 ]
  alter vtc2 pwl = [ 0 0 $&t_hold 0 1 0 ]
  alter vtc3 pwl = [ 0 0 $&t_hold 0 1 0 ]
  alter vtc4 pwl = [ 0 0 $&t_hold 0 1 0 ]
  alter vtc5 pwl = [ 0 0 $&t_hold 0 1 0 ]
  set probes = ( v(fout) v(en) v(sel0_s) v(sel1_s) v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) )
else
  set probes = ( v(fout) v(en) v(sel0_s) v(sel1_s) )
end

* first look
delete all
save $probes v(vdd)
stop when time > $&look_before
tran 2n 1
let vh = v(vdd)[0]/2
let t_second = 0
let t_third = 0
meas tran t_second when v(fout)=$&vh rise=2 td=$&t_en
meas tran t_third  when v(fout)=$&vh rise=3 td=$&t_en

* A look without three edges writes no record, which fails the figure.
if t_third = 0
  echo "no third rising edge of fout before the first look"
else
  let t_change = t_en + periods_before*(t_third - t_second)
  let t_earliest = look_before + 20n
  if t_change < t_earliest
    let t_change = t_earliest
  end

  * the change, each pin with a 1 ns edge
  let sel0_from = supply*sel0_before
  let sel0_to   = supply*sel0_after
  let t0_from   = t_change + sel0_delay
  let t0_to     = t0_from + 1n
  let sel1_from = supply*sel1_before
  let sel1_to   = supply*sel1_after
  let t1_from   = t_change + sel1_delay
  let t1_to     = t1_from + 1n
  alter vsel0 pwl = [ 0 $&sel0_from $&t0_from $&sel0_from $&t0_to $&sel0_to ]
  alter vsel1 pwl = [ 0 $&sel1_from $&t1_from $&sel1_from $&t1_to $&sel1_to ]
  if write_trim = 1
    let t_write = t_change + 1n
    alter vtc0 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
    alter vtc1 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
    alter vtc2 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
    alter vtc3 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
    alter vtc4 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
    alter vtc5 pwl = [ 0 0 $&t_change 0 $&t_write $&supply ]
  end

  * second look
  let t_look = t_change + look_after
  delete all
  save $probes v(vdd)
  stop when time > $&t_look
  resume
  let t_second = 0
  let t_third = 0
  meas tran t_second when v(fout)=$&vh rise=2 td=$&t_change
  meas tran t_third  when v(fout)=$&vh rise=3 td=$&t_change
  if t_third = 0
    echo "no third rising edge of fout before the second look"
  else
    let t_end = t_change + periods_after*(t_third - t_second)
    if t_end > t_look
      delete all
      save $probes v(vdd)
      stop when time > $&t_end
      resume
    end
    wrdata change.dat $probes
  end
end
.endc
