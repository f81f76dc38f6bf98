# ==============================================================================
# final_timing.tcl  Worst paths, antennas and kept cells of the layout
# ==============================================================================

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# The port delays count from the routed tree's mean arrival, so the
# constraints are read after the parasitics.
set ::clock_tree_built 1
source $::env(LEDRA_SDC)

set report [open $::env(REPORTS_DIR)/final_timing.rpt w]
set block  [ord::get_db_block]

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------
# check_setup lists what it finds in the log and returns 1 when it finds none.
puts $report "check_setup [expr { [check_setup -verbose] ? "clean" : "warnings" }]"

# ------------------------------------------------------------------------------
# Worst setup and hold path at each corner
# ------------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst {}
    foreach path_end [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] {
      set slack [get_property $path_end slack]
      if { $worst == {} || $slack < [lindex $worst 0] } {
        set worst [list $slack \
          [get_full_name [get_property $path_end startpoint]] \
          [get_full_name [get_property $path_end endpoint]]]
      }
    }
    if { $worst == {} } {
      error "final_timing: no $check path at corner $corner"
    }
    lassign $worst slack start end
    puts $report [format "%-6s %-8s %10.4f %s %s" $check $corner $slack $start $end]
  }
}

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]
puts $report "antenna_nets $antenna_nets"

# ------------------------------------------------------------------------------
# Hand-placed kit cells, cell count and die
# ------------------------------------------------------------------------------
foreach name {u_ctrl.u_active u_counter.u_code_gate} {
  set inst [$block findInst $name]
  puts $report "kept $name [expr { $inst == "NULL" ? "missing" : [[$inst getMaster] getName] }]"
}

set physical [find_physical_only_masters]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] ni $physical } {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts $report "cells $cells"
puts $report [format "die_um %.2f %.2f" \
  [expr { double([$die dx]) / $micron }] [expr { double([$die dy]) / $micron }]]

puts $report "end"
close $report
