* ==============================================================================
* pins.spice  Pin drives and fout load shared by testbenches
* ==============================================================================

* Each deck sets code_a to code_d and t_en and drives vin_a_s to vin_d_s,
* sel0_s and sel1_s itself. The bias current and the fout load run
* from vbench, so that i(vsupply) is the macro's own current.

.param vref0  = 0.5
.param t_vref = 1u
.param en0    = 0

.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}

* ------------------------------------------------------------------------------
* Supply, bias and threshold
* ------------------------------------------------------------------------------
vsupply vdd     0     {vdd}
vbench  vbench  0     {vdd}
ibias   vbench  ibias 10u
vvref   vref_s  0     pwl(0 {vref0} {t_vref} {vref0} {t_vref+1n} 0.5)
rvref   vref_s  vref  1k

* ------------------------------------------------------------------------------
* Enable and select
* ------------------------------------------------------------------------------
ven     en_s    0     pulse({vdd*en0} {vdd} {t_en} 1n 1n 1 2)
ren     en_s    en    1k
rsel0   sel0_s  sel0  1k
rsel1   sel1_s  sel1  1k
rvin_a  vin_a_s vin_a 1k
rvin_b  vin_b_s vin_b 1k
rvin_c  vin_c_s vin_c 1k
rvin_d  vin_d_s vin_d 1k

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
vta0 ta0 0 {bit(code_a, 0)}
vta1 ta1 0 {bit(code_a, 1)}
vta2 ta2 0 {bit(code_a, 2)}
vta3 ta3 0 {bit(code_a, 3)}
vta4 ta4 0 {bit(code_a, 4)}
vta5 ta5 0 {bit(code_a, 5)}
vtb0 tb0 0 {bit(code_b, 0)}
vtb1 tb1 0 {bit(code_b, 1)}
vtb2 tb2 0 {bit(code_b, 2)}
vtb3 tb3 0 {bit(code_b, 3)}
vtb4 tb4 0 {bit(code_b, 4)}
vtb5 tb5 0 {bit(code_b, 5)}
vtc0 tc0 0 {bit(code_c, 0)}
vtc1 tc1 0 {bit(code_c, 1)}
vtc2 tc2 0 {bit(code_c, 2)}
vtc3 tc3 0 {bit(code_c, 3)}
vtc4 tc4 0 {bit(code_c, 4)}
vtc5 tc5 0 {bit(code_c, 5)}
vtd0 td0 0 {bit(code_d, 0)}
vtd1 td1 0 {bit(code_d, 1)}
vtd2 td2 0 {bit(code_d, 2)}
vtd3 td3 0 {bit(code_d, 3)}
vtd4 td4 0 {bit(code_d, 4)}
vtd5 td5 0 {bit(code_d, 5)}
rta0 ta0 trim_a0 1k
rta1 ta1 trim_a1 1k
rta2 ta2 trim_a2 1k
rta3 ta3 trim_a3 1k
rta4 ta4 trim_a4 1k
rta5 ta5 trim_a5 1k
rtb0 tb0 trim_b0 1k
rtb1 tb1 trim_b1 1k
rtb2 tb2 trim_b2 1k
rtb3 tb3 trim_b3 1k
rtb4 tb4 trim_b4 1k
rtb5 tb5 trim_b5 1k
rtc0 tc0 trim_c0 1k
rtc1 tc1 trim_c1 1k
rtc2 tc2 trim_c2 1k
rtc3 tc3 trim_c3 1k
rtc4 tc4 trim_c4 1k
rtc5 tc5 trim_c5 1k
rtd0 td0 trim_d0 1k
rtd1 td1 trim_d1 1k
rtd2 td2 trim_d2 1k
rtd3 td3 trim_d3 1k
rtd4 td4 trim_d4 1k
rtd5 td5 trim_d5 1k

* ------------------------------------------------------------------------------
* fout load
* ------------------------------------------------------------------------------
xload fout 0 0 vbench vbench fout_load sky130_fd_sc_hd__buf_2
cload fout 0 50f
