==========================================
Ledra crossing runs and mode changes
==========================================

Every figure below comes from runs outside CI, made by `make crossings`, on
the schematic blocks (spice/*.spice, with the synthesised control logic as
kit cells) and the extracted ledra_osc. Each block runs its shortest
testbench once at every crossing, and the whole channel runs each mode
change at tt, ss_cold and ff_hot. A limit is the specification's where it has one, and otherwise a
design target of the project, named as such.

1. Crossings
==============

The crossings are all at 1.62 V and are listed in the table below.

===============  =======  ===============  =======
Corner           Process  Temperature (C)  R and C
===============  =======  ===============  =======
ss_cold          ss       -40              high
ff_hot_1v62      ff       105              typical
fs_hot           fs       105              typical
fs_cold          fs       -40              typical
sf_hot           sf       105              typical
sf_cold          sf       -40              typical
ss_hot_rc_low    ss       105              low
ff_cold_rc_high  ff       -40              high
===============  =======  ===============  =======

In this kit fs is slow NMOS with fast PMOS. The worst figure of each block
testbench at each crossing is given in the table below.

======================================================================  ===============  =========  =================  =============  ======  =======================================
Case                                                                    Corner           Figure     Limit              Limit from     Result  Run
======================================================================  ===============  =========  =================  =============  ======  =======================================
Bias lines within 1 % of final, from the start of a 1 us supply ramp    ss_cold          1.902      at most 3 us       design target  met     make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    ff_hot_1v62      5.797      at most 3 us       design target  missed  make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    fs_hot           5.697      at most 3 us       design target  missed  make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    fs_cold          1.805      at most 3 us       design target  met     make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    sf_hot           2.522      at most 3 us       design target  met     make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    sf_cold          1.764      at most 3 us       design target  met     make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    ss_hot_rc_low    5.999      at most 3 us       design target  missed  make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp    ff_cold_rc_high  1.684      at most 3 us       design target  met     make crossings, bias, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  ss_cold          84.93      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  ff_hot_1v62      82.12      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  fs_hot           79.91      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  fs_cold          83.27      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  sf_hot           81.95      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  sf_cold          83.16      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  ss_hot_rc_low    79.01      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
V-I loop phase margin, each channel, 0.1 V and 0.45 V input, schematic  ff_cold_rc_high  86.14      at least 55 deg    specification  met     make crossings, stability, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            ss_cold          15.7       at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            ff_hot_1v62      11.2       at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            fs_hot           9.155      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            fs_cold          12.81      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            sf_hot           13.74      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            sf_cold          14.63      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            ss_hot_rc_low    13.71      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Comparator delay at 3.3 and 15 uA, core with bias and mirror            ff_cold_rc_high  12.25      at most 20 ns      specification  met     make crossings, core, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        ss_cold          1.153      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        ff_hot_1v62      1.166      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        fs_hot           1.164      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        fs_cold          1.165      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        sf_hot           1.179      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        sf_cold          1.172      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        ss_hot_rc_low    1.195      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Core start-up with both capacitors at 1 V, 15 uA                        ff_cold_rc_high  1.141      at most 5 periods  specification  met     make crossings, osc, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       ss_cold          0.2286     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            ss_cold          0.07767    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           ss_cold          0.583      at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    ss_cold          0.08036    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   ss_cold          0.7634     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                ss_cold          1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           ss_cold          0.2466     at most 0.2 %      design target  missed  make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       ff_hot_1v62      0.5482     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            ff_hot_1v62      0.103      at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           ff_hot_1v62      0.07586    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    ff_hot_1v62      0.1141     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   ff_hot_1v62      0.5995     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                ff_hot_1v62      1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           ff_hot_1v62      0.1189     at most 0.2 %      design target  met     make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       fs_hot           0.5909     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            fs_hot           0.0866     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           fs_hot           0.02758    at least 0.05 V    design target  missed  make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    fs_hot           0.1017     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   fs_hot           0.5932     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                fs_hot           1.064      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           fs_hot           0.1292     at most 0.2 %      design target  met     make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       fs_cold          0.4121     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            fs_cold          0.06571    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           fs_cold          0.3584     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    fs_cold          0.07114    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   fs_cold          0.7208     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                fs_cold          1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           fs_cold          0.231      at most 0.2 %      design target  missed  make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       sf_hot           0.3473     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            sf_hot           0.1023     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           sf_hot           0.313      at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    sf_hot           0.1074     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   sf_hot           0.6416     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                sf_hot           1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           sf_hot           0.1383     at most 0.2 %      design target  met     make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       sf_cold          0.1694     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            sf_cold          0.07582    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           sf_cold          0.6441     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    sf_cold          0.07762    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   sf_cold          0.7675     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                sf_cold          1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           sf_cold          0.2616     at most 0.2 %      design target  missed  make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       ss_hot_rc_low    0.3606     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            ss_hot_rc_low    0.0649     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           ss_hot_rc_low    0.2974     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    ss_hot_rc_low    0.0701     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   ss_hot_rc_low    0.6446     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                ss_hot_rc_low    1.063      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           ss_hot_rc_low    0.1974     at most 0.2 %      design target  met     make crossings, vi_mirror, 2026-12-25
Follower saturation margin, 0.45 V input, code 63                       ff_cold_rc_high  0.3853     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input device saturation margin, 0.45 V input, code 63            ff_cold_rc_high  0.09362    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63           ff_cold_rc_high  0.3902     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output device saturation margin, C1 at 0.55 V                    ff_cold_rc_high  0.09891    at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror output cascode saturation margin, C1 at 0.55 V                   ff_cold_rc_high  0.7233     at least 0.05 V    design target  met     make crossings, vi_mirror, 2026-12-25
Mirror ratio k_m at the compliance point                                ff_cold_rc_high  1.062      1.049 to 1.071     design target  met     make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                           ff_cold_rc_high  0.1791     at most 0.2 %      design target  met     make crossings, vi_mirror, 2026-12-25
DAC LSB from codes 0 and 63                                             ss_cold          37.93      30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       ss_cold          0.2707     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               ss_cold          -0.01319   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             ff_hot_1v62      36.34      30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       ff_hot_1v62      0.2621     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               ff_hot_1v62      -0.03144   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             fs_hot           36.7       30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       fs_hot           0.2559     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               fs_hot           -0.02775   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             fs_cold          38.58      30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       fs_cold          0.25       0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               fs_cold          -0.03064   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             sf_hot           34.01      30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       sf_hot           0.2371     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               sf_hot           -0.009111  -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             sf_cold          35.4       30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       sf_cold          0.2294     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               sf_cold          -0.002452  -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             ss_hot_rc_low    33.95      30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       ss_hot_rc_low    0.1953     0.125 to 0.275 %   design target  met     make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               ss_hot_rc_low    -0.02079   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
DAC LSB from codes 0 and 63                                             ff_cold_rc_high  36.3       30 to 45 nA        design target  met     make crossings, dac, 2026-12-25
DAC LSB over the full-scale current of the corner                       ff_cold_rc_high  0.277      0.125 to 0.275 %   design target  missed  make crossings, dac, 2026-12-25
DAC step from code 31 to 32, less one LSB                               ff_cold_rc_high  -0.03029   -0.5 to 0.5 LSB    design target  met     make crossings, dac, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           ss_cold          0.5283     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              ss_cold          0.4068     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             ss_cold          0.2089     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      ss_cold          0.008197   at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       ss_cold          0.4299     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           ff_hot_1v62      0.3686     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              ff_hot_1v62      0.1589     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             ff_hot_1v62      0.4432     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      ff_hot_1v62      0.01631    at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       ff_hot_1v62      0.5194     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           fs_hot           0.2744     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              fs_hot           0.05359    at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             fs_hot           0.48       at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      fs_hot           0.01749    at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       fs_hot           0.4529     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           fs_cold          0.3418     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              fs_cold          0.1917     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             fs_cold          0.3603     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      fs_cold          0.009187   at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       fs_cold          0.4022     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           sf_hot           0.5502     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              sf_hot           0.3687     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             sf_hot           0.2963     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      sf_hot           0.01469    at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       sf_hot           0.5413     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           sf_cold          0.6223     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              sf_cold          0.5056     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             sf_cold          0.1705     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      sf_cold          0.00797    at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       sf_cold          0.4866     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           ss_hot_rc_low    0.4566     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              ss_hot_rc_low    0.2696     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             ss_hot_rc_low    0.3336     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      ss_hot_rc_low    0.01532    at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       ss_hot_rc_low    0.4678     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Input pair source-drain voltage, 0.10 V input                           ff_cold_rc_high  0.4381     at least 0.2 V     design target  met     make crossings, opamp_block, 2026-12-25
Input pair saturation margin, 0.10 V input                              ff_cold_rc_high  0.296      at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Tail source saturation margin, 0.45 V input                             ff_cold_rc_high  0.3207     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
Steering switch source-drain voltage, 0.45 V input                      ff_cold_rc_high  0.008617   at most 0.05 V     design target  met     make crossings, opamp_block, 2026-12-25
Second-stage PMOS saturation margin, 0.45 V input                       ff_cold_rc_high  0.4721     at least 0.05 V    design target  met     make crossings, opamp_block, 2026-12-25
======================================================================  ===============  =========  =================  =============  ======  =======================================

2. Mode changes
=================

The mode changes run on the whole channel through the common pin drives. Their
figures are given in the table below.

=================================================================  =======  ======  =================  =============  ======  ==================================
Case                                                               Corner   Figure  Limit              Limit from     Result  Run
=================================================================  =======  ======  =================  =============  ======  ==================================
Periods to settle at 0.30 V after 0.05 V                           tt       0.2466  at most 5 periods  design target  met     make crossings, range, 2026-12-25
Periods to settle at 0.30 V after 0.50 V                           tt       0.1897  at most 5 periods  design target  met     make crossings, range, 2026-12-25
Periods to settle at 0.30 V after 0.05 V                           ss_cold  0.2453  at most 5 periods  design target  met     make crossings, range, 2026-12-25
Periods to settle at 0.30 V after 0.50 V                           ss_cold  0.9586  at most 5 periods  design target  met     make crossings, range, 2026-12-25
Periods to settle at 0.30 V after 0.05 V                           ff_hot   0.7365  at most 5 periods  design target  met     make crossings, range, 2026-12-25
Periods to settle at 0.30 V after 0.50 V                           ff_hot   1.022   at most 5 periods  design target  met     make crossings, range, 2026-12-25
Trim LSB from codes 0 and 63 at 0.3 V, over full scale             tt       0.2529  0.125 to 0.275 %   design target  met     make crossings, trim, 2026-12-25
Shift of code 0 against code 32 at 0.3 V                           tt       -31.96  -33 to -31 LSB     design target  met     make crossings, trim, 2026-12-25
Shift of code 63 against code 32 at 0.3 V                          tt       31.04   30 to 32 LSB       design target  met     make crossings, trim, 2026-12-25
Trim LSB from codes 0 and 63 at 0.3 V, over full scale             ss_cold  0.2692  0.125 to 0.275 %   design target  met     make crossings, trim, 2026-12-25
Shift of code 0 against code 32 at 0.3 V                           ss_cold  -32.29  -33 to -31 LSB     design target  met     make crossings, trim, 2026-12-25
Shift of code 63 against code 32 at 0.3 V                          ss_cold  30.71   30 to 32 LSB       design target  met     make crossings, trim, 2026-12-25
Trim LSB from codes 0 and 63 at 0.3 V, over full scale             ff_hot   0.2407  0.125 to 0.275 %   design target  met     make crossings, trim, 2026-12-25
Shift of code 0 against code 32 at 0.3 V                           ff_hot   -31.89  -33 to -31 LSB     design target  met     make crossings, trim, 2026-12-25
Shift of code 63 against code 32 at 0.3 V                          ff_hot   31.11   30 to 32 LSB       design target  met     make crossings, trim, 2026-12-25
en low for 2 us while running, periods to settle after en returns  tt       1.579   at most 5 periods  specification  met     make crossings, enable, 2026-12-25
en low for 2 us while running, periods to settle after en returns  ss_cold  1.847   at most 5 periods  specification  met     make crossings, enable, 2026-12-25
en low for 2 us while running, periods to settle after en returns  ff_hot   1.63    at most 5 periods  specification  met     make crossings, enable, 2026-12-25
=================================================================  =======  ======  =================  =============  ======  ==================================

3. Misses
===========

The cases that missed their limit, or gave no figure, are repeated in the
table below. Their causes are recorded in Ledra design failures, section 7.

====================================================================  ===============  =======  ================  =============  ======  =====================================
Case                                                                  Corner           Figure   Limit             Limit from     Result  Run
====================================================================  ===============  =======  ================  =============  ======  =====================================
Bias lines within 1 % of final, from the start of a 1 us supply ramp  ff_hot_1v62      5.797    at most 3 us      design target  missed  make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp  fs_hot           5.697    at most 3 us      design target  missed  make crossings, bias, 2026-12-25
Bias lines within 1 % of final, from the start of a 1 us supply ramp  ss_hot_rc_low    5.999    at most 3 us      design target  missed  make crossings, bias, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                         ss_cold          0.2466   at most 0.2 %     design target  missed  make crossings, vi_mirror, 2026-12-25
Mirror input cascode saturation margin, 0.45 V input, code 63         fs_hot           0.02758  at least 0.05 V   design target  missed  make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                         fs_cold          0.231    at most 0.2 %     design target  missed  make crossings, vi_mirror, 2026-12-25
Fall of k_m from C1 at 0.05 V to C1 at 0.55 V                         sf_cold          0.2616   at most 0.2 %     design target  missed  make crossings, vi_mirror, 2026-12-25
DAC LSB over the full-scale current of the corner                     ff_cold_rc_high  0.277    0.125 to 0.275 %  design target  missed  make crossings, dac, 2026-12-25
====================================================================  ===============  =======  ================  =============  ======  =====================================
