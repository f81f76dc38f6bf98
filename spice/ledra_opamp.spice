* ==============================================================================
* ledra_opamp.spice  Three-input MDI op-amp with Miller output stage
* ==============================================================================

.subckt ledra_opamp vin_a vin_b vin_c vfb vg pair_on_b0 pair_on_b1 pair_on_b2
+ active_b vbp vdd vss

* ------------------------------------------------------------------------------
* Tail source and steering
* ------------------------------------------------------------------------------
* four vbp units, 4 uA
xtail     tail     vbp        vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58

* triode at 4 uA, drops under 10 mV at ss_cold
xsteer_a  source_a pair_on_b0 tail     vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsteer_b  source_b pair_on_b1 tail     vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xsteer_c  source_c pair_on_b2 tail     vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* Bodies stay on vdd. The body effect lifts the pair source, which buys drain
* headroom at 0.10 V input and costs tail headroom at 0.45 V.

* weak inversion at 2 uA, gm/ID 16
xin_a     stage1   vin_a      source_a vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_a     diode    vfb        source_a vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

xin_b     stage1   vin_b      source_b vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_b     diode    vfb        source_b vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

xin_c     stage1   vin_c      source_c vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_c     diode    vfb        source_c vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=3   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Shared load
* ------------------------------------------------------------------------------
* deep weak inversion so the pair drains sit low, gm/ID 24
xload_d   diode    diode      vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xload_o   stage1   diode      vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* five load copies carry 10 uA at the load's gate voltage
xgain_1   vg       stage1     vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_2   vg       stage1     vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_3   vg       stage1     vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_4   vg       stage1     vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58
xgain_5   vg       stage1     vss      vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1   ad=5.8  as=5.8  pd=40.58 ps=40.58

* ten vbp units, 10 uA
xsource   vg       vbp        vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* 0.8 pF
xcc       zero     stage1     sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* above 1/gm of the output stage, so the zero sits in the left half plane
xrz       vg       zero       vss      sky130_fd_pr__res_high_po_0p35 l=8

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
xoff      vg       active_b   vss      vss sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends ledra_opamp
