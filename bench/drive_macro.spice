* ==============================================================================
* drive_macro.spice  The macro with its period counter, for testbenches
* ==============================================================================

* The deck sets the pins of pins.spice and run0, and stops the counter clock
* by altering vclk_gate to 0. The clock and counter pins have sources of their
* own, so that i(vsupply) stays the macro's own current.

.param f_clk  = 20e6

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdd 0 vin_a vin_b vin_c vin_d vref ibias en sel0 sel1
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
+ trim_c0 trim_c1 trim_c2 trim_c3 trim_c4 trim_c5
+ trim_d0 trim_d1 trim_d2 trim_d3 trim_d4 trim_d5
+ fout clk rst_n run gate0 gate1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19 valid overflow
+ ledra_macro

.include bench/pins.spice

* ------------------------------------------------------------------------------
* Counter clock and pins
* ------------------------------------------------------------------------------
* The gate source multiplies the clock, so that the deck can stop it low at a
* halt without a new transient.
vclk_raw  clk_raw   0      pulse(0 {vdd} {0.5/f_clk} 1n 1n {0.5/f_clk-1n} {1/f_clk})
vclk_gate clk_gate  0      1
bclk      clk_s     0      v = v(clk_raw)*v(clk_gate)
rclk      clk_s     clk    1k
vrst      rst_s     0      pwl(0 0 100n 0 101n {vdd})
rrst      rst_s     rst_n  1k
vrun      run_s     0      {vdd*run0}
rrun      run_s     run    1k
rgate0    0         gate0  1k
rgate1    0         gate1  1k
