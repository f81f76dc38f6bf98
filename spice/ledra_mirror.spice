* ==============================================================================
* ledra_mirror.spice  Low-voltage cascoded PMOS current mirror
* ==============================================================================

* The outputs are 6 % wider than the input (k_m). That makes up for the loop
* delay that lengthens every half period and for the drawn core's wiring on
* the timing capacitors (about 2 % of full scale), so full scale lands at tt
* on the extracted core.

.subckt ledra_mirror iin ich1 ich2 vbc vdd

* ------------------------------------------------------------------------------
* Input branch
* ------------------------------------------------------------------------------
* mirror devices, long for output resistance, V_SG 0.91 V at 16 uA ss_cold
xmi1  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi2  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi3  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmi4  gi   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode, wide and weakly inverted so V_SG moves little from 2 to 16 uA. At
* W=10 it left the cascode in triode with fast PMOS hot at 16 uA.
xci1  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xci2  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xci3  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xci4  iin  vbc  gi   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ------------------------------------------------------------------------------
* Output to C1
* ------------------------------------------------------------------------------
* Each output device and cascode is 1.06 times its input twin, so the
* cascodes run at the input cascode's current density.
xma1  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xma2  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xma3  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xma4  ga   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xca1  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xca2  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xca3  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xca4  ich1 vbc  ga   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78

* ------------------------------------------------------------------------------
* Output to C2
* ------------------------------------------------------------------------------
xmb1  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmb2  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmb3  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xmb4  gb   iin  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.6 l=4 ad=3.074 as=3.074 pd=21.78 ps=21.78
xcb1  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xcb2  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xcb3  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78
xcb4  ich2 vbc  gb   vdd  sky130_fd_pr__pfet_01v8_lvt w=63.6 l=1 ad=18.444 as=18.444 pd=127.78 ps=127.78

.ends ledra_mirror
