* ==============================================================================
* ledra_osc.spice  Two-capacitor relaxation oscillator core
* ==============================================================================

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* out rises when inp rises above inn. The tail and the gain-stage load are
* copies of the 4/1 vbcmp unit and draw nothing with vbcmp at vdd.
.subckt ledra_osc_cmp inp inn out active active_b vbcmp vdd vss

* tail and input pair
xtail   tail  vbcmp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1   ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units, 8 uA
xinp    diode inp   tail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ moderate inversion, gm/ID 14 at 4 uA
xinn    stage inn   tail vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xinp

* mirror load
xload1  diode diode vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ small drain and gate load on stage
xload2  stage diode vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ matched to xload1

* gain stage
xgain   gain  stage vss  vss sky130_fd_pr__nfet_01v8     w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same density as the load, balanced at the trip point
xgload  gain  vbcmp vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units, 4 uA

* output inverter
xoutn   out   gain  vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum load on gain
xoutp   out   gain  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ twice xoutn for mobility

* power-down clamps
* With the bias off, stage and gain would float, so they are pinned and out
* stays low. The clamps are minimum size to keep their drain load small.
xclampn stage active_b vss vss sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclampp gain  active   vdd vdd sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ledra_osc_cmp

* ------------------------------------------------------------------------------
* Oscillator core
* ------------------------------------------------------------------------------
.subckt ledra_osc ich1 ich2 vref active active_b vbcmp fout vdd vss

* top-plate straps
* The mirror outputs reach the capacitor top plates through short metal-3
* straps, so the cap nodes carry their own names (c1, c2) for the testbenches.
rstrap1 ich1 c1 sky130_fd_pr__res_generic_m3 w=2 l=2
rstrap2 ich2 c2 sky130_fd_pr__res_generic_m3 w=2 l=2

* timing capacitors, two 5 pF units each
xc1a c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1b c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2a c2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2b c2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* discharge switches
xsw1 c1 q  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 55 ohm at ss_hot, C*R 0.62 ns, C*dR 0.10 ns
xsw2 c2 qb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xsw1

* power-down reset switches
xrst1 c1 active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one on each cap keeps the loads equal
xrst2 c2 active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparators
xcmp1 c1 vref cmp1 active active_b vbcmp vdd vss ledra_osc_cmp
xcmp2 c2 vref cmp2 active active_b vbcmp vdd vss ledra_osc_cmp

* reset input inverter
xrinvn reset_b cmp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrinvp reset_b cmp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Set-dominant latch
* ------------------------------------------------------------------------------
* state_b = not(cmp1 + active_b + reset_b * state), an AOI211 whose OR branch
* wins. With both comparators high the set holds, so C1 is discharged first and
* the loop cannot lock up. active_b forces the same state during power-down.

* AOI211 pull-down
xaoin1 state_b cmp1     vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaoin2 state_b active_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaoin3 state_b reset_b  hold vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ series pair, twice the width
xaoin4 hold    state    vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* AOI211 pull-up
xaoip1 upper   cmp1     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, three in series at 1.62 V and -40 C
xaoip2 lower   active_b upper vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xaoip3 state_b reset_b  lower vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xaoip4 state_b state    lower vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* state feedback
xstn state state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
* q is taken from state, after the feedback has closed, and never from state_b.
* Otherwise C1 discharges and cmp1 falls before state has flipped, and a short
* set pulse is lost (seen at ff_hot). The drivers also pull up weakly, so a
* capacitor is discharged some 4 ns after its latch edge and the comparator
* pulse outlasts the latch's regeneration, while the release of the other
* capacitor, which starts the next ramp, stays fast. q and qb are the only
* gates of xsw1 and xsw2, so exactly one capacitor is held.
xqpn  q_pre state   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqpp  q_pre state   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn   q     q_pre   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 50 fF switch gate in about 0.3 ns
xqp   q     q_pre   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.68 ps=1.68 $ weak, discharge starts about 4 ns late
xqbn  qb    state   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ same drive as q
xqbp  qb    state   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.68 ps=1.68 $ weak, as xqp

* output buffer
xfpn  f_pre q_pre   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfpp  f_pre q_pre   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xbufn fout  f_pre   vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ buf_2 input and 50 fF in about 1 ns
xbufp fout  f_pre   vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends ledra_osc
