* ==============================================================================
* ledra_mirror.spice  Low-voltage cascoded PMOS current mirror
* ==============================================================================

* The outputs are 3.2 % wider than the input (k_m), which makes up for the
* loop delay that lengthens every half period, so full scale lands at tt.

.subckt ledra_mirror iin ich1 ich2 vbc vdd

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------
* mirror devices, long for output resistance, V_SG 0.91 V at 16 uA ss_cold
xmi1  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi4  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, wide and weakly inverted so V_SG moves little from 2 to 16 uA
xci1  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xci2  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xci3  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xci4  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Output to C1
* ------------------------------------------------------------------------------
xma1  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xma2  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xma3  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xma4  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xca1  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xca2  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xca3  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xca4  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22

* ------------------------------------------------------------------------------
* Output to C2
* ------------------------------------------------------------------------------
xmb1  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xmb2  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xmb3  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xmb4  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=4 ad=2.99 as=2.99 pd=21.22 ps=21.22
xcb1  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xcb2  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xcb3  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22
xcb4  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=10.32 l=1 ad=2.99 as=2.99 pd=21.22 ps=21.22

.ends ledra_mirror
