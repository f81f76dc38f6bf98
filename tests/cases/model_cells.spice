* The cells of bench model
* ledra_osc, extracted by Magic
.subckt ledra_osc ich1 ich2 vref active active_b vbcmp fout vdd vss
R0 ich1 ich2 1k
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
* ledra_bias
.subckt ledra_bias ibias active active_b vbp vbn vbc vbcmp vbdac vdd vss
.ends
* ledra_opamp
.subckt ledra_opamp vin_a vin_b vin_c vin_d vfb vg pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3 active_b vbp vdd vss
.ends
* ledra_vi
.subckt ledra_vi vg vfb iin vss
.ends
* ledra_mirror
.subckt ledra_mirror iin ich1 ich2 vbc vdd
.ends
* ledra_dac
.subckt ledra_dac dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 iin vbdac vdd vss
.ends
