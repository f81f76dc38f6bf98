* ==============================================================================
* ledra_bias.spice  Bias lines from the 10 uA reference
* ==============================================================================

* Unit devices of the lines, 1 uA each at tt:
*   vbp, vbcmp   pfet_01v8_lvt  w=4  l=1  source at vdd
*   vbn          nfet_01v8      w=2  l=1  source at vss
*   vbdac        nfet_01v8      w=0.5 l=20, 37.5 nA (one DAC unit)

.subckt ledra_bias ibias active active_b vbp vbn vbc vbcmp vbdac vdd vss

* ------------------------------------------------------------------------------
* Reference diode and vbn
* ------------------------------------------------------------------------------
* 10 units of the vbn line
xmref  ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pass gate to vbn, so that power-down never loads the bench source
xmpass ibias  active vbn  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnoff vbn    active_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* vbp, op-amp tail and second stage
* ------------------------------------------------------------------------------
* 5 uA sink into 5 PMOS units
xnbp   vbp    vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbp   vbp    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpoffp vbp    active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* vbcmp, comparators only
* ------------------------------------------------------------------------------
* a line of its own, so the comparator current can be set apart from the op-amp
xnbc   vbcmp  vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbc   vbcmp  vbcmp vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpoffc vbcmp  active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* vbc, mirror cascode gate
* ------------------------------------------------------------------------------
* Diode at 2 uA sets the split of the headroom between the mirror devices and
* their cascodes. It is narrowest with fast PMOS hot, where both sit some 0.03
* to 0.09 V above V_DSsat at 16 uA.
xnvc   vbc    vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvc   vbc    vbc  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98
xpoffv vbc    active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* DAC and pedestal unit lines
* ------------------------------------------------------------------------------
* The 63 DAC and 32 pedestal units hold about 5 pF of gate. A diode of the
* units' own size would take some 10 us to charge them, so the line is set by
* 32 quarter-length diodes at 3.6 uA, a width set at tt for 37.5 nA a unit.
xpdn   vbdac  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=14.4 l=1 ad=4.18 as=4.18 pd=29.4 ps=29.4
xdn    vbdac  vbdac vss vss  sky130_fd_pr__nfet_01v8 w=0.5 l=5 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
* standard-Vt and long, because the leakage of a 37.5 nA line must stay far below it
xnoffd vbdac  active_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.68 ps=1.68

.ends ledra_bias
