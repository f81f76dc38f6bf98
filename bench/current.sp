* Ledra current: supply current and period counter on the running channel

* Channel A at 0.45 V, code 32, gate 0, with ledra_digital as kit cells and
* the counter clock at 20 MHz through 1 kOhm. run is high from the start, so
* the first gate opens at the first fout edge. The supply current is the mean
* over the last four periods of that gate, with the counter counting. The
* first code is read at its valid strobe and checked against the 16 fout
* periods that it spans, and the clock is then stopped to see its pull on the
* frequency.

.param code_a = 32
.param code_b = 32
.param code_c = 32
.param code_d = 32
.param t_en   = 0.2u
.param run0   = 1

.include spice/ledra.spice
.include bench/drive_macro.spice

vvin_a vin_a_s 0 0.45
vvin_b vin_b_s 0 0.20
vvin_c vin_c_s 0 0.35
vvin_d vin_d_s 0 0.10
vsel0  sel0_s  0 0
vsel1  sel1_s  0 0

* ------------------------------------------------------------------------------
* Windows, in periods of the corner's own frequency
* ------------------------------------------------------------------------------
* The run holds the start-up, one gate and the clock-off period, and no
* more: it halts at the valid strobe that ends the first gate, samples the
* code 25 ns later, stops the clock and halts again at the end of the first
* whole period without it. One period is enough for the 0.25 % of the row:
* four periods with the clock and three without it differed by 0.002 %. The probe
* must hold three rising edges at the slowest corner. The gate closes 16
* periods after the first edge and valid follows four to five clocks later.
.csparam t_probe      = 3.5u
.csparam f_count      = 20e6
.csparam sample_delay = 25n
.csparam stop_count   = 1
.csparam look_limit   = 40

* The default truncation-error tolerance is kept, since the supply current
* and the clock pull do not move with it, and both frequencies of the clock
* pull are taken under the same setting. Gear integration, because
* trapezoidal ringing on the latch at 2 ns skipped a ramp. The step ceiling
* comes from the halving test of the Ledra step table: at 0.5 ns the kit-cell
* counter loaded 220 for 213.4 clk periods, at 0.25 ns 214.
.param   step = 0.25n
.csparam step = {step}
.option klu method=gear

.control
set num_threads=1
save i(vsupply) v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)

* period, from the start-up
stop when time > $&t_probe
tran $&step 1
let vh = v(vdd)[0]/2
meas tran t_first_edge when v(fout)=$&vh rise=1
meas tran t_second when v(fout)=$&vh rise=2
meas tran t_third  when v(fout)=$&vh rise=3
let period = t_third - t_second

* first code, halted at its valid strobe or two periods after the gate
let t_gate = t_first_edge + 16*period
delete all
save i(vsupply) v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
stop when time > $&t_gate
resume
let t_cap = t_gate + 2*period
delete all
save i(vsupply) v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
stop when v(valid) > $&vh
stop when time > $&t_cap
resume
let t_read = time[length(time) - 1] + sample_delay + 5n
delete all
save i(vsupply) v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
stop when time > $&t_read
resume
meas tran t_valid when v(valid)=$&vh rise=1
let t_sample = t_valid + sample_delay
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran level find v(code$bit) at=$&t_sample
  if level > vh
    let code = code + weight
  end
  let weight = 2*weight
end
meas tran overflow_level find v(overflow) at=$&t_sample
let overflow_flag = overflow_level gt vh

* the gate's edges: the code loads three or four clocks after the closing
* edge and valid follows one clock later, so the closing edge is the one edge
* in the window below, which is shorter than a period
let t_look = t_valid - 3/f_count - 0.75*period
meas tran t_close when v(fout)=$&vh rise=1 td=$&t_look
let rises = 1
let t_edge = 0
while t_edge < t_close - period/2
  meas tran t_edge when v(fout)=$&vh rise=$&rises
  let rises = rises + 1
end
let close_rise = rises - 1
let open_rise = close_rise - 16
meas tran t_open when v(fout)=$&vh rise=$&open_rise
let expected = (t_close - t_open)*f_count
let code_error = abs(code - expected)
let last_rise = close_rise - 4
meas tran t_late when v(fout)=$&vh rise=$&last_rise
let f_on = 4/(t_close - t_late)
meas tran i_mean avg i(vsupply) from=$&t_late to=$&t_close
let idd = -i_mean*1e6

* clock stopped, to the last clock-off edge
alter vclk_gate dc=0
let t_stop = time[length(time) - 1]
let stop_rise = 1 + stop_count
let t_last = 0
let looks = 0
let t_look = t_stop + (stop_count + 0.1)*period
while t_last = 0
  let looks = looks + 1
  if looks > look_limit
    break
  end
  delete all
  save i(vsupply) v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
  stop when time > $&t_look
  resume
  meas tran t_last when v(fout)=$&vh rise=$&stop_rise td=$&t_stop
  let t_look = t_look + period/8
end
meas tran t_first when v(fout)=$&vh rise=1 td=$&t_stop
let f_off = stop_count/(t_last - t_first)
let clock_pull = abs(f_on - f_off)/f_off*100
let valid_periods = (t_valid - t_first_edge)/period
let f_on_mhz = f_on/1e6
let f_off_mhz = f_off/1e6

echo "idd_ua = $&idd"
echo "code = $&code"
echo "expected_code = $&expected"
echo "code_error = $&code_error"
echo "overflow = $&overflow_flag"
echo "valid_periods = $&valid_periods"
echo "f_clk_on_mhz = $&f_on_mhz"
echo "f_clk_off_mhz = $&f_off_mhz"
echo "clock_pull_pct = $&clock_pull"
.endc
.end
