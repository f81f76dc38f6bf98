# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

# The port delays count from the mean clock arrival, which only exists once
# the tree is built, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(LEDRA_SDC)
source [file join [file dirname [info script]] keep_cells.tcl]
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
