* Ledra transfer: full-scale frequency of each channel

* Each channel in turn is selected at 0.45 V while the other two inputs sit at
* 0.20 V and 0.35 V, rotated with the select so that no two inputs are equal.
* Channel C is then run again with its two unselected levels exchanged.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* Each case lasts case_periods full-scale periods. The probe must hold three
* rising edges at the slowest corner (ss_hot, about 0.86 us a period).
.csparam t_en         = 0.2u
.csparam t_probe      = 3.5u
.csparam case_periods = 9.3

* ------------------------------------------------------------------------------
* Inputs and select
* ------------------------------------------------------------------------------
* Every source starts at channel A's case, and each later case is added to its
* PWL with a 1 ns edge as the run reaches it.
vvin_a vin_a_s 0 pwl(0 0.45 1 0.45)
vvin_b vin_b_s 0 pwl(0 0.20 1 0.20)
vvin_c vin_c_s 0 pwl(0 0.35 1 0.35)
vsel0  sel0_s  0 pwl(0 0 1 0)
vsel1  sel1_s  0 pwl(0 0 1 0)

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

* cases A, B, C and C with its unselected inputs exchanged
compose case_a    values 0.45 0.35 0.20 0.35
compose case_b    values 0.20 0.45 0.35 0.20
compose case_c    values 0.35 0.20 0.45 0.45
compose case_sel0 values 0    1    0    0
compose case_sel1 values 0    0    1    1

* channel A, long enough to measure its period
save v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s) v(vdd)
stop when time > $&t_probe
tran 2n 1
let vh = v(vdd)[0]/2
meas tran t_second when v(fout)=$&vh rise=2
meas tran t_third  when v(fout)=$&vh rise=3
let period = t_third - t_second
let t_end = t_en + case_periods*period
if t_end > t_probe
  delete all
  save v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s) v(vdd)
  stop when time > $&t_end
  resume
end

* later cases
let step = 1
while step < length(case_a)
  let t_now  = time[length(time) - 1]
  let t_from = t_now + 1n
  let t_to   = t_now + 2n
  let a_from = case_a[step - 1]
  let a_to   = case_a[step]
  let b_from = case_b[step - 1]
  let b_to   = case_b[step]
  let c_from = case_c[step - 1]
  let c_to   = case_c[step]
  let s0_from = case_sel0[step - 1]*v(vdd)[0]
  let s0_to   = case_sel0[step]*v(vdd)[0]
  let s1_from = case_sel1[step - 1]*v(vdd)[0]
  let s1_to   = case_sel1[step]*v(vdd)[0]
  alter vvin_a pwl = [ 0 $&a_from $&t_from $&a_from $&t_to $&a_to ]
  alter vvin_b pwl = [ 0 $&b_from $&t_from $&b_from $&t_to $&b_to ]
  alter vvin_c pwl = [ 0 $&c_from $&t_from $&c_from $&t_to $&c_to ]
  alter vsel0 pwl = [ 0 $&s0_from $&t_from $&s0_from $&t_to $&s0_to ]
  alter vsel1 pwl = [ 0 $&s1_from $&t_from $&s1_from $&t_to $&s1_to ]
  let t_end = t_now + case_periods*period
  delete all
  save v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s) v(vdd)
  stop when time > $&t_end
  resume
  let step = step + 1
end
wrdata transfer.dat v(fout) v(sel0_s) v(sel1_s) v(en) v(vin_a_s)
.endc
.end
