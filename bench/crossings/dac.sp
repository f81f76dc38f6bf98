Ledra trim DAC codes
* ==============================================================================
* dac.sp  Trim DAC output at codes 0, 31, 32 and 63
* ==============================================================================

.include spice/ledra_dac.spice

.param dac_code = 32
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}
.func bar(code, k) {vdd - bit(code, k)}

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------
vsupply  vdd       0         {vdd}
vmirror  vdd       vdd_m     0
vbench   vbench    0         {vdd}
ibias    vbench    ibias     10u
vact     act_s     0         {vdd}
ract     act_s     active    1k
vactb    actb_s    0         0
ractb    actb_s    active_b  1k

vd0  d0  0 {bit(dac_code, 0)}
vd1  d1  0 {bit(dac_code, 1)}
vd2  d2  0 {bit(dac_code, 2)}
vd3  d3  0 {bit(dac_code, 3)}
vd4  d4  0 {bit(dac_code, 4)}
vd5  d5  0 {bit(dac_code, 5)}
vdb0 db0 0 {bar(dac_code, 0)}
vdb1 db1 0 {bar(dac_code, 1)}
vdb2 db2 0 {bar(dac_code, 2)}
vdb3 db3 0 {bar(dac_code, 3)}
vdb4 db4 0 {bar(dac_code, 4)}
vdb5 db5 0 {bar(dac_code, 5)}
rd0  d0  dac0 1k
rd1  d1  dac1 1k
rd2  d2  dac2 1k
rd3  d3  dac3 1k
rd4  d4  dac4 1k
rd5  d5  dac5 1k
rdb0 db0 dac_b0 1k
rdb1 db1 dac_b1 1k
rdb2 db2 dac_b2 1k
rdb3 db3 dac_b3 1k
rdb4 db4 dac_b4 1k
rdb5 db5 dac_b5 1k

* ------------------------------------------------------------------------------
* Bias, mirror and DAC as in the channel
* ------------------------------------------------------------------------------
* The bench current stands in for the follower at full scale. The DAC's net
* sink is the mirror's input current less the bench current, and the input
* is the mirror's supply current less its two outputs.
xbias   ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias
xmirror iin ich1 ich2 vbc vdd_m ledra_mirror
xdac    dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ iin vbdac vdd 0 ledra_dac
iset    iin       0          15u

cw_iin   iin   0 40f
cw_vbc   vbc   0 30f
vich1    ich1      0         0.25
vich2    ich2      0         0.01

* ------------------------------------------------------------------------------
* Full-scale current, from an R1 of the corner
* ------------------------------------------------------------------------------
xvi     vg_off vfb_fs vdd 0 ledra_vi
vg_off  vg_off    0          0
vfs     vfb_fs    0          0.45

.control
set num_threads=1

foreach code 0 31 32 63
  alterparam dac_code = $code
  reset
  op
  let sink = (i(vmirror) - i(vich1) - i(vich2) - 15u)*1e9
  set sink_$code = $&sink
  echo "dac_na = $&sink"
  let i_fs = -i(vfs)
  set i_fs = $&i_fs
end

let lsb  = ($sink_63 - $sink_0)/63
let step = ($sink_32 - $sink_31)/lsb - 1
let lsb_pct = lsb*1e-9/$i_fs*100
let mid = $sink_32/lsb
echo "lsb_na = $&lsb"
echo "lsb_pct = $&lsb_pct"
echo "dnl_lsb = $&step"
echo "code32_lsb = $&mid"
.endc
.end
