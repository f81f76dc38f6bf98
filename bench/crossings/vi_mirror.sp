Ledra follower and mirror compliance
* ==============================================================================
* vi_mirror.sp  Follower and mirror compliance at 0.45 V and code 63
* ==============================================================================

.include spice/ledra_dac.spice

.param dac_code = 63
.csparam top   = 0.55
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}
.func bar(code, k) {vdd - bit(code, k)}

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------
* The mirror has a supply meter of its own, so its input current is its
* supply current less the two output currents.
vsupply  vdd       0         {vdd}
vmirror  vdd       vdd_m     0
vbench   vbench    0         {vdd}
ibias    vbench    ibias     10u
vact     act_s     0         {vdd}
ract     act_s     active    1k
vactb    actb_s    0         0
ractb    actb_s    active_b  1k
vvin_a   vin_a_s   0         0.45
rvin_a   vin_a_s   vin_a     1k
vvin_b   vin_b_s   0         0.20
rvin_b   vin_b_s   vin_b     1k
vvin_c   vin_c_s   0         0.35
rvin_c   vin_c_s   vin_c     1k
vvin_d   vin_d_s   0         0.10
rvin_d   vin_d_s   vin_d     1k
vpon0    pon0_s    0         0
rpon0    pon0_s    pair_on_b0 1k
vpon1    pon1_s    0         {vdd}
rpon1    pon1_s    pair_on_b1 1k
vpon2    pon2_s    0         {vdd}
rpon2    pon2_s    pair_on_b2 1k
vpon3    pon3_s    0         {vdd}
rpon3    pon3_s    pair_on_b3 1k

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
* Blocks as in the channel
* ------------------------------------------------------------------------------
xbias   ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias
xopamp  vin_a vin_b vin_c vin_d vfb vg pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3 active_b vbp vdd 0 ledra_opamp
xvi     vg vfb iin 0 ledra_vi
xmirror iin ich1 ich2 vbc vdd_m ledra_mirror
xdac    dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ iin vbdac vdd 0 ledra_dac

cw_vg    vg    0 20f
cw_vfb   vfb   0 30f
cw_iin   iin   0 40f
cw_vbp   vbp   0 60f
cw_vbc   vbc   0 30f

* C1 at the top of its ramp, vref and the overshoot of a 20 ns delay at full
* scale rounded up. C2 is held by its switch near vss.
vich1    ich1      0         0.55
vich2    ich2      0         0.01

.control
set num_threads=1

* ratio at the bottom of the ramp
alter vich1 dc=0.05
op
let km_bottom = i(vich1)/(i(vmirror) - i(vich1) - i(vich2))
set km_bottom = $&km_bottom

* ratio and margins at the top
alter vich1 dc=$&top
op
let km_top = i(vich1)/(i(vmirror) - i(vich1) - i(vich2))
let droop  = ($km_bottom - km_top)/$km_bottom*100
echo "km = $&km_top"
echo "km_droop_pct = $&droop"

* saturation margins, V_DS less V_DSsat
let vds_follow = v(iin) - v(vfb)
let m_follow = vds_follow - @m.xvi.xfollow.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_mi = v(vdd) - v(xmirror.gi) - abs(@m.xmirror.xmi1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_ci = v(xmirror.gi) - v(iin) - abs(@m.xmirror.xci1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_ma = v(vdd) - v(xmirror.ga) - abs(@m.xmirror.xma1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_ca = v(xmirror.ga) - v(ich1) - abs(@m.xmirror.xca1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "follower_vds_v = $&vds_follow"
echo "follower_margin_v = $&m_follow"
echo "mirror_margin_v = $&m_mi"
echo "cascode_margin_v = $&m_ci"
echo "output_margin_v = $&m_ma"
echo "output_cascode_margin_v = $&m_ca"
.endc
.end
