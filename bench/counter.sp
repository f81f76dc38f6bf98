Ledra counter: first code of the kit-cell counter against a free-running fout
* ==============================================================================
* counter.sp  Kit-cell ledra_digital against a free-running fout
* ==============================================================================

* fout is a sine squared by a kit buffer, so its edges fall between the
* simulator's breakpoints as the oscillator's do. The clock's edges are
* breakpoints. Gate 0, run high, and the first fout edge after reset opens
* the gate.

.param f_osc   = 6.5e6
.param f_clk   = 20e6
.param gate    = 0
.param t_rst   = 50n
.param t_fout  = 150n
.csparam f_count = {f_clk}
.csparam periods = {2**(4 + 2*gate)}
.csparam t_fout  = {t_fout}
.csparam f_osc   = {f_osc}

* The step is fixed by halving it at every corner (Ledra step table).
.param   step  = 0.25n
.csparam step  = {step}

* Device bypass skips the evaluation of a cell whose terminals have not moved,
* which is most of the counter between clock edges. It cut the CPU time by
* some 30 % and left the code and the valid strobe unchanged at every corner
* (Ledra integration step). The whole channel does not use it, since there it
* moved full scale by 1.2 %.
.option klu method=gear bypass=1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ active active_b pair_on0 pair_on1 pair_on2 pair_on3
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ clk rst_n run gate0 gate1 fout
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 valid overflow
+ vdd 0 ledra_digital

vsupply vdd    0 {vdd}
vbench  vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Static pins: enabled, channel A, code 32 on every channel
* ------------------------------------------------------------------------------
ren     vbench en      1k
rsel0   0      sel0    1k
rsel1   0      sel1    1k
rta0    0      trim_a0 1k
rta1    0      trim_a1 1k
rta2    0      trim_a2 1k
rta3    0      trim_a3 1k
rta4    0      trim_a4 1k
rta5    vbench trim_a5 1k
rtb0    0      trim_b0 1k
rtb1    0      trim_b1 1k
rtb2    0      trim_b2 1k
rtb3    0      trim_b3 1k
rtb4    0      trim_b4 1k
rtb5    vbench trim_b5 1k
rtc0    0      trim_c0 1k
rtc1    0      trim_c1 1k
rtc2    0      trim_c2 1k
rtc3    0      trim_c3 1k
rtc4    0      trim_c4 1k
rtc5    vbench trim_c5 1k
rtd0    0      trim_d0 1k
rtd1    0      trim_d1 1k
rtd2    0      trim_d2 1k
rtd3    0      trim_d3 1k
rtd4    0      trim_d4 1k
rtd5    vbench trim_d5 1k

* ------------------------------------------------------------------------------
* Clock, reset, run and gate
* ------------------------------------------------------------------------------
vclk    clk_s  0 pulse(0 {vdd} {0.5/f_clk} 1n 1n {0.5/f_clk-1n} {1/f_clk})
rclk    clk_s  clk   1k
vrst    rst_s  0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
rrst    rst_s  rst_n 1k
rrun    vbench run   1k
vgate0  gate0_s 0 {vdd*(gate - 2*floor(gate/2))}
vgate1  gate1_s 0 {vdd*floor(gate/2)}
rgate0  gate0_s gate0 1k
rgate1  gate1_s gate1 1k

* ------------------------------------------------------------------------------
* fout
* ------------------------------------------------------------------------------
* The sine starts at its low peak at t_fout, so the first rising edge comes
* half a period later.
vosc    osc    0 sin({vdd/2} {vdd/2} {f_osc} {t_fout} 0 -90)
xosc    osc    0 0 vdd vdd fout sky130_fd_sc_hd__buf_2
cw_fout fout   0 20f

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* analog switch gates and wiring, estimated
cl_active   active     0 10f
cl_active_b active_b   0 10f
cl_pair0    pair_on0   0 10f
cl_pair1    pair_on1   0 10f
cl_pair2    pair_on2   0 10f
cl_pair3    pair_on3   0 10f
cl_pair_b0  pair_on_b0 0 10f
cl_pair_b1  pair_on_b1 0 10f
cl_pair_b2  pair_on_b2 0 10f
cl_pair_b3  pair_on_b3 0 10f
cl_dac0     dac0       0 10f
cl_dac1     dac1       0 10f
cl_dac2     dac2       0 10f
cl_dac3     dac3       0 10f
cl_dac4     dac4       0 10f
cl_dac5     dac5       0 10f
cl_dac_b0   dac_b0     0 10f
cl_dac_b1   dac_b1     0 10f
cl_dac_b2   dac_b2     0 10f
cl_dac_b3   dac_b3     0 10f
cl_dac_b4   dac_b4     0 10f
cl_dac_b5   dac_b5     0 10f

* tester pins, as the flow's constraints load them
cl_valid    valid      0 10f
cl_overflow overflow   0 10f
cl_code0    code0      0 10f
cl_code1    code1      0 10f
cl_code2    code2      0 10f
cl_code3    code3      0 10f
cl_code4    code4      0 10f
cl_code5    code5      0 10f
cl_code6    code6      0 10f
cl_code7    code7      0 10f
cl_code8    code8      0 10f
cl_code9    code9      0 10f
cl_code10   code10     0 10f
cl_code11   code11     0 10f
cl_code12   code12     0 10f
cl_code13   code13     0 10f
cl_code14   code14     0 10f
cl_code15   code15     0 10f
cl_code16   code16     0 10f
cl_code17   code17     0 10f
cl_code18   code18     0 10f
cl_code19   code19     0 10f

.control
set num_threads=1
save v(fout) v(vdd) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)

* The code loads three to four clocks after the closing edge and valid one
* clock later, so the run stops six clocks after it.
let t_stop = t_fout + (periods + 0.5)/f_osc + 6/f_count
tran $&step $&t_stop
let vh = v(vdd)[0]/2

* gate edges
let close_rise = periods + 1
meas tran t_open  when v(fout)=$&vh rise=1
meas tran t_close when v(fout)=$&vh rise=$&close_rise
let expected = (t_close - t_open)*f_count

* first code, half a clock into its valid strobe
meas tran t_valid when v(valid)=$&vh rise=1
let t_sample = t_valid + 0.5/f_count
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
let overflow_flag = 0
if overflow_level > vh
  let overflow_flag = 1
end

let code_error = abs(code - expected)
let valid_periods = (t_valid - t_open)*(periods/(t_close - t_open))
let f_fout_mhz = periods/(t_close - t_open)/1e6

echo "code = $&code"
echo "expected_code = $&expected"
echo "code_error = $&code_error"
echo "overflow = $&overflow_flag"
echo "valid_periods = $&valid_periods"
echo "f_fout_mhz = $&f_fout_mhz"
.endc
.end
