# ==============================================================================
# keep_cells.tcl  Hold the hand-placed kit cells through repair
# ==============================================================================

proc keep_cell { name master } {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" || [[$inst getMaster] getName] != $master } {
    error "keep_cells: $name is not a $master"
  }
  $inst setDoNotTouch 1
}

# Repair would otherwise resize or remove these cells, which the RTL places by
# hand.
keep_cell u_ctrl.u_active sky130_fd_sc_hd__buf_1

# The clock tree builder rewires the clock gate's CLK pin, so the gate can be
# held only once the tree is built.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  keep_cell u_counter.u_code_gate sky130_fd_sc_hd__dlclkp_1
}
