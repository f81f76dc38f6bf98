Ledra oscillator start-up from preset capacitors
* ==============================================================================
* osc.sp  Core start-up with both capacitors preset to 1 V
* ==============================================================================

.include spice/ledra_bias.spice
.include spice/ledra_mirror.spice

* ------------------------------------------------------------------------------
* Supply, bias, threshold and enable
* ------------------------------------------------------------------------------
* The core is enabled from time zero with the full-scale current, so both
* comparators start high.
vsupply  vdd       0          {vdd}
vbench   vbench    0          {vdd}
ibias    vbench    ibias      10u
vvref    vref_s    0          0.5
rvref    vref_s    vref       1k
ven      active_s  0          {vdd}
ren      active_s  active     1k
venb     active_bs 0          0
renb     active_bs active_b   1k

* ------------------------------------------------------------------------------
* Bias, mirror and core as in the channel
* ------------------------------------------------------------------------------
xbias    ibias active active_b vbp vbn vbc vbcmp vbdac vdd 0 ledra_bias
* The bench current rises over the first 10 ns. Held at 15 uA in the
* operating point it pulled the mirror input to -50 V, a solution that the
* follower of the channel cannot reach.
xmirror  iin ich1 ich2 vbc vdd ledra_mirror
iset     iin       0          pwl(0 0 10n 15u)
xosc     ich1 ich2 vref active active_b vbcmp fout vdd 0 ledra_osc

cw_ich1  ich1      0          40f
cw_ich2  ich2      0          40f
cw_vbcmp vbcmp     0          40f
cw_vbc   vbc      0          30f
cw_iin   iin       0          40f
cfout    fout      0          55f

.ic v(xosc.c1)=1 v(xosc.c2)=1

* Twelve full-scale periods at the slowest corner (0.75 us each with C high)
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fout) v(xosc.c1) v(xosc.c2)
tran 2n 9u
wrdata osc_preset.dat v(fout) v(xosc.c1) v(xosc.c2)
.endc
.end
