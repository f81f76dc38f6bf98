* ==============================================================================
* ledra.spice  Ledra top level, four-channel V-F monitor
* ==============================================================================

.subckt ledra_core vdd vss vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout vg_amp vg

* control, kit cells
xctrl en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ active active_b pair_on0 pair_on1 pair_on2 pair_on3
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ vdd vss ledra_ctrl

xanalog vdd vss vin_a vin_b vin_c vin_d vref ibias active active_b
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ fout vg_amp vg ledra_analog
.ends ledra_core

.subckt ledra_analog vdd vss vin_a vin_b vin_c vin_d vref ibias active active_b
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ fout vg_amp vg

* bias lines
xbias ibias active active_b vbp vbn vbc vbcmp vbdac vdd vss ledra_bias

* V-I loop
xopamp vin_a vin_b vin_c vin_d vfb vg_amp
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3 active_b vbp vdd vss ledra_opamp
xvi vg vfb iin vss ledra_vi

* mirror and trim
xmirror iin ich1 ich2 vbc vdd ledra_mirror
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ iin vbdac vdd vss ledra_dac

* oscillator core
xosc ich1 ich2 vref active active_b vbcmp fout vdd vss ledra_osc

* estimated wire loads
cw_vg     vg     vss 20f
cw_vfb    vfb    vss 30f
cw_iin    iin    vss 40f
cw_ich1   ich1   vss 40f
cw_ich2   ich2   vss 40f
cw_vbp    vbp    vss 60f
cw_vbcmp  vbcmp  vss 40f
cw_vbc    vbc    vss 30f
cw_active active vss 30f
.ends ledra_analog

* The loop is split at the op-amp output (vg_amp to vg) so that the stability
* testbench can insert its probe there. Both ports take one net here.
.subckt ledra vdd vss vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout
xcore vdd vss vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout vg vg ledra_core
.ends ledra

* Macro with the period counter. ledra_digital holds the control logic and the
* counter as kit cells, in place of ledra_ctrl alone.
.subckt ledra_macro vdd vss vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout clk rst_n run gate0 gate1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 valid overflow

xdigital en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ active active_b pair_on0 pair_on1 pair_on2 pair_on3
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ clk rst_n run gate0 gate1 fout
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 valid overflow
+ vdd vss ledra_digital

xanalog vdd vss vin_a vin_b vin_c vin_d vref ibias active active_b
+ pair_on_b0 pair_on_b1 pair_on_b2 pair_on_b3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5
+ fout vg vg ledra_analog

* fout to the counter's synchroniser
cw_fout fout vss 20f
.ends ledra_macro
