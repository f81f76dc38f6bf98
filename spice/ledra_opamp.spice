* ==============================================================================
* ledra_opamp.spice  Four-input MDI op-amp with Miller output stage
* ==============================================================================

.subckt ledra_opamp vin_a vin_b vin_c vin_d vfb vg
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3 active_b vbp vdd vss

* ------------------------------------------------------------------------------
* Tail source and steering
* ------------------------------------------------------------------------------
* four vbp units, 4 uA
xtail    tail     vbp        vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58

* triode, under 10 mV at 4 uA and ss_cold
xsteer_a source_a pair_on_b0 tail     vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsteer_b source_b pair_on_b1 tail     vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsteer_c source_c pair_on_b2 tail     vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsteer_d source_d pair_on_b3 tail     vdd  sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* The pairs run at a low W/L with their bodies on vdd, which raises the
* source-gate voltage. That keeps the pair source-drain voltage above 0.2 V at
* 0.10 V input and fs_hot, while the tail keeps enough headroom at 0.45 V and
* sf_cold.

* moderate inversion at 2 uA, gm/ID 11, 24 um2 for offset
xin_a    stage1   vin_a      source_a vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_a    diode    vfb        source_a vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

xin_b    stage1   vin_b      source_b vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_b    diode    vfb        source_b vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

xin_c    stage1   vin_c      source_c vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_c    diode    vfb        source_c vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

xin_d    stage1   vin_d      source_d vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_d    diode    vfb        source_d vdd  sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Shared load
* ------------------------------------------------------------------------------
* weak inversion at 2 uA, gm/ID 24, keeps the pair drains near 0.4 V
xload_d  diode    diode      vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xload_o  stage1   diode      vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* five load copies, 10 uA at the load's own gate voltage
xgain_1  vg       stage1     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_2  vg       stage1     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_3  vg       stage1     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_4  vg       stage1     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_5  vg       stage1     vss      vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* ten vbp units, 10 uA
xsource  vg       vbp        vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 0.5 pF, GBW near 4.5 MHz at tt
xcc      zero     stage1     sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* about 8 kOhm, twice 1/gm of the output stage, puts the zero in the left half plane
xrz      vg       zero       vss           sky130_fd_pr__res_high_po_0p35 l=8

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* holds the follower gate at vss while vbp is at vdd
xoff     vg       active_b   vss      vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends ledra_opamp
