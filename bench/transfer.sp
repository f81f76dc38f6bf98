* Ledra transfer: full-scale frequency of each channel

* Each channel in turn is selected at 0.45 V while the other three inputs sit
* at 0.10, 0.20 and 0.35 V, rotated with the select so that no two inputs are
* equal. In channel D's case channel C sits at 0.10 V. Channels C and D are
* then run again with their unselected levels rotated once more.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u

.include spice/ledra.spice
.include bench/drive.spice

* ------------------------------------------------------------------------------
* Windows, in periods of each case's own frequency
* ------------------------------------------------------------------------------
* A case runs to its third rising edge, looking chunk by chunk, and then to
* its periods from the case's start at the period between its second and
* third edges. The figures skip two periods and take two, so a case needs
* five rising edges after its start. The first case starts with the
* oscillator from en and is given one period more. The first look must hold
* three rising edges at the slowest corner (ss_hot, about 0.86 us a period).
.csparam t_en          = 0.2u
.csparam first_look    = 3.5u
.csparam first_periods = 6.3
.csparam case_periods  = 5.3
.csparam look_limit    = 40

* ------------------------------------------------------------------------------
* Inputs, select and case label
* ------------------------------------------------------------------------------
* Every source starts at channel A's case, and each later case is added to its
* PWL with a 1 ns edge as the run reaches it. vcase carries the case number
* for the figures and drives nothing.
vvin_a vin_a_s 0 pwl(0 0.45 1 0.45)
vvin_b vin_b_s 0 pwl(0 0.20 1 0.20)
vvin_c vin_c_s 0 pwl(0 0.35 1 0.35)
vvin_d vin_d_s 0 pwl(0 0.10 1 0.10)
vsel0  sel0_s  0 pwl(0 0 1 0)
vsel1  sel1_s  0 pwl(0 0 1 0)
vcase  case    0 pwl(0 0 1 0)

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

* cases A, B, C, D, then C and D with their unselected inputs rotated
compose case_a    values 0.45 0.10 0.35 0.20 0.10 0.35
compose case_b    values 0.20 0.45 0.10 0.35 0.20 0.10
compose case_c    values 0.35 0.20 0.45 0.10 0.45 0.20
compose case_d    values 0.10 0.35 0.20 0.45 0.35 0.45
compose case_sel0 values 0    1    0    1    0    1
compose case_sel1 values 0    0    1    1    1    1

let step = 0
let t_case = t_en
let chunk = first_look
let t_look = first_look
while step < length(case_a)
  if step > 0
    let t_now  = time[length(time) - 1]
    let t_from = t_now + 1n
    let t_to   = t_now + 2n
    let a_from = case_a[step - 1]
    let a_to   = case_a[step]
    let b_from = case_b[step - 1]
    let b_to   = case_b[step]
    let c_from = case_c[step - 1]
    let c_to   = case_c[step]
    let d_from = case_d[step - 1]
    let d_to   = case_d[step]
    let s0_from = case_sel0[step - 1]*v(vdd)[0]
    let s0_to   = case_sel0[step]*v(vdd)[0]
    let s1_from = case_sel1[step - 1]*v(vdd)[0]
    let s1_to   = case_sel1[step]*v(vdd)[0]
    let k_from = step - 1
    alter vvin_a pwl = [ 0 $&a_from $&t_from $&a_from $&t_to $&a_to ]
    alter vvin_b pwl = [ 0 $&b_from $&t_from $&b_from $&t_to $&b_to ]
    alter vvin_c pwl = [ 0 $&c_from $&t_from $&c_from $&t_to $&c_to ]
    alter vvin_d pwl = [ 0 $&d_from $&t_from $&d_from $&t_to $&d_to ]
    alter vsel0 pwl = [ 0 $&s0_from $&t_from $&s0_from $&t_to $&s0_to ]
    alter vsel1 pwl = [ 0 $&s1_from $&t_from $&s1_from $&t_to $&s1_to ]
    alter vcase pwl = [ 0 $&k_from $&t_from $&k_from $&t_to $&step ]
    let t_case = t_to
    let chunk = period
    let t_look = t_case + 3.1*period
  end

  * to the case's third rising edge
  let t_third = 0
  let looks = 0
  while t_third = 0
    let looks = looks + 1
    if looks > look_limit
      break
    end
    delete all
    save v(fout) v(sel0_s) v(sel1_s) v(en) v(case) v(vdd)
    stop when time > $&t_look
    if step = 0
      if looks = 1
        tran 2n 1
      else
        resume
      end
    else
      resume
    end
    let vh = v(vdd)[0]/2
    meas tran t_third when v(fout)=$&vh rise=3 td=$&t_case
    let t_look = t_look + chunk
  end
  if t_third = 0
    echo "case $&step: no third rising edge after $&look_limit looks"
    break
  end
  meas tran t_second when v(fout)=$&vh rise=2 td=$&t_case
  let period = t_third - t_second

  * then to the case's periods
  let periods = case_periods
  if step = 0
    let periods = first_periods
  end
  let t_end = t_case + periods*period
  let t_now = time[length(time) - 1]
  if t_end > t_now
    delete all
    save v(fout) v(sel0_s) v(sel1_s) v(en) v(case) v(vdd)
    stop when time > $&t_end
    resume
  end
  let step = step + 1
end

* a case that never found its edges leaves no record, which fails the figures
if step = length(case_a)
  wrdata transfer.dat v(fout) v(sel0_s) v(sel1_s) v(en) v(case)
end
.endc
.end
