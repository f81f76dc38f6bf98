* Ledra op-amp block: headroom at the skewed crossings
* ==============================================================================
* opamp_block.sp  Op-amp and follower headroom on a block harness
* ==============================================================================

* Bench bias and a PMOS diode stand in for ledra_bias and the mirror input.
* Channel A is selected, the other inputs sit at 0.20 V and 0.35 V.

vsupply vdd 0 dc {vdd}
ibp     vbp 0 2u
xbp     vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd     iin iin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

vina    vin_a 0 0.45
vinb    vin_b 0 0.20
vinc    vin_c 0 0.35
von0    pon0  0 0
von1    pon1  0 {vdd}
von2    pon2  0 {vdd}
vactb   actb  0 0

xop vin_a vin_b vin_c vfb vg pon0 pon1 pon2 actb vbp vdd 0 ledra_opamp
xvi vg vfb iin 0 ledra_vi
cvg  vg  0 20f
cvfb vfb 0 30f
ciin iin 0 40f

.control
set num_threads=1

* pair drain at 0.10 V
alter vina dc=0.10
op
let vsd_pair = v(xop.source_a) - v(xop.diode)
echo "pair_vsd_v = $&vsd_pair"

* tail and switch at 0.45 V
alter vina dc=0.45
op
let vsd_tail = v(vdd) - v(xop.source_a)
let vds_follow = v(iin) - v(vfb)
echo "tail_vsd_v = $&vsd_tail"
echo "follower_vds_v = $&vds_follow"
.endc
.end
