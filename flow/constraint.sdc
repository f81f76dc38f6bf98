# ==============================================================================
# constraint.sdc  Timing constraints of ledra_digital
# ==============================================================================

source /opt/signoff/sdc.tcl

set period      50.0
set tester_in   [get_ports {run gate[*] rst_n}]
set tester_out  [get_ports {code[*] valid overflow}]
set control_in  [get_ports {en sel[*] trim_a[*] trim_b[*] trim_c[*] trim_d[*]}]
set analog_out  [get_ports {active active_b pair_on[*] pair_on_b[*] dac[*] dac_b[*]}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# virtual clock of the analog control ports
create_clock -name settings -period $period

# ------------------------------------------------------------------------------
# Derates, drive and load
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Tester ports
# ------------------------------------------------------------------------------
# tester budgets, 30 % of the period
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.3 * $period}] $tester_in
set_input_delay  {*}$outside -min 0.0                    $tester_in
set_output_delay {*}$outside -max [expr {0.3 * $period}] $tester_out
set_output_delay {*}$outside -min 0.0                    $tester_out

# ------------------------------------------------------------------------------
# Oscillator input
# ------------------------------------------------------------------------------
# fout runs free of clk and feeds only the first stage of the two-flop
# synchroniser, so its hold check is false. The input delay only gives the path
# a start clock, and the max delay that ignores clock latency keeps the wire to
# the first stage short instead of removing the path altogether.
set_input_delay 0.0 -clock clk [get_ports fout]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports fout]
set_false_path -hold -from [get_ports fout]

# ------------------------------------------------------------------------------
# Analog control paths
# ------------------------------------------------------------------------------
# en, sel and the trim codes are static settings that reach the bias, pair and
# DAC switches through gates alone, with no register. The virtual clock only
# gives these ports a clock for the checks, and the max delay replaces its
# period. The analog blocks settle over microseconds, so 5 ns merely keeps the
# gates short and each output close to its complement.
set_input_delay  0.0 -clock settings $control_in
set_output_delay 0.0 -clock settings $analog_out
set_max_delay 5.0 -from $control_in -to $analog_out

# Nothing samples these outputs on a clock edge, so their hold check is false.
set_false_path -hold -from $control_in -to $analog_out
