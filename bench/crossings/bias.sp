Ledra bias start-up from a supply ramp
* ==============================================================================
* bias.sp  Bias lines after a 1 us supply ramp with en high
* ==============================================================================

.include spice/ledra.spice

* ------------------------------------------------------------------------------
* Window
* ------------------------------------------------------------------------------
* The final value of each line is its mean over the last microsecond, and the
* start-up time counts from the start of the ramp. A line can settle before
* the supply does, so a time from the end of the ramp could be negative.
.csparam t_ramp  = 1u
.csparam t_final = 5u
.csparam t_stop  = 6u
.param   t_ramp  = 1u

* ------------------------------------------------------------------------------
* Supply ramp, bench bias and pins
* ------------------------------------------------------------------------------
* en, the bench current and trim bit 5 follow the supply, as on a board that
* powers up at once.
vsupply  vdd       0         pwl(0 0 {t_ramp} {vdd})
ibias    vdd       ibias     10u
ren      vdd       en        1k
vvref    vref_s    0         0.5
rvref    vref_s    vref      1k
vvin_a   vin_a_s   0         0.45
rvin_a   vin_a_s   vin_a     1k
vvin_b   vin_b_s   0         0.20
rvin_b   vin_b_s   vin_b     1k
vvin_c   vin_c_s   0         0.35
rvin_c   vin_c_s   vin_c     1k
vvin_d   vin_d_s   0         0.10
rvin_d   vin_d_s   vin_d     1k
rsel0    0         sel0      1k
rsel1    0         sel1      1k
rlow     0         low       1k
rhigh    vdd       high      1k

xdut vdd 0 vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ low low low low low high
+ low low low low low high
+ low low low low low high
+ low low low low low high
+ fout ledra

xload    fout 0 0 vdd vdd fout_load sky130_fd_sc_hd__buf_2
cload    fout 0 50f

* 2 ns Gear steps, as in the frequency testbenches, keep the running latch
* from ringing.
.option klu method=gear

.control
set num_threads=1
save v(vdd) v(xdut.xcore.xanalog.vbp) v(xdut.xcore.xanalog.vbn) v(xdut.xcore.xanalog.vbc) v(xdut.xcore.xanalog.vbcmp) v(xdut.xcore.xanalog.vbdac)
tran 2n $&t_stop

* PMOS lines are judged from vdd, NMOS lines from vss
let line_vbp   = v(vdd) - v(xdut.xcore.xanalog.vbp)
let line_vbc   = v(vdd) - v(xdut.xcore.xanalog.vbc)
let line_vbcmp = v(vdd) - v(xdut.xcore.xanalog.vbcmp)
let line_vbn   = v(xdut.xcore.xanalog.vbn)
let line_vbdac = v(xdut.xcore.xanalog.vbdac)

foreach line vbp vbn vbc vbcmp vbdac
  meas tran final_$line avg line_$line from=$&t_final to=$&t_stop
  let error_$line = abs(line_$line/final_$line - 1)
  meas tran last_$line when error_$line=0.01 cross=last
  let settle = last_$line*1e6
  let final = final_$line
  echo "settle_us = $&settle"
  echo "line $line: final $&final V, settled at $&settle us"
end
.endc
.end
