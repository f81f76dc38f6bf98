# ==============================================================================
# drive_limits.tcl  Liberty slew and capacitance limits of a netlist
# ==============================================================================

# OpenSTA exits 0 after a Tcl error, so the caller looks for the last line.
read_liberty $::env(LIMITS_LIB)
read_verilog $::env(LIMITS_NETLIST)
link_design $::env(LIMITS_TOP)
source $::env(LIMITS_SDC)

report_check_types -max_slew -max_capacitance -violators
set slew [sta::max_slew_violation_count]
set cap  [sta::max_capacitance_violation_count]
puts "slew violations $slew, capacitance violations $cap"
if { $slew == 0 && $cap == 0 } {
  puts "drive limits met"
}
exit
