* ==============================================================================
* drive.spice  The channel with its pin drives, for testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdd 0 vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout ledra

.include bench/pins.spice
