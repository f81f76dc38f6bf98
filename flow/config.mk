# ==============================================================================
# config.mk  ORFS design settings for ledra_digital on sky130hd
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME                  = ledra_digital
export DESIGN_NICKNAME              = ledra_digital
export PLATFORM                     = sky130hd
export VERILOG_FILES                = $(ROOT_DIR)/rtl/ledra_ctrl.sv \
                                      $(ROOT_DIR)/rtl/ledra_counter.sv \
                                      $(ROOT_DIR)/rtl/ledra_digital.sv
export SDC_FILE                     = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is gone from the environment after synthesis, so the post-CTS and
# final timing scripts read the constraints under this name.
export LEDRA_SDC                    = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# ss_n40C_1v60 is slower than ss_100C_1v60 for these cells and both are
# reported, slow_hot after slow.
export CORNERS                      = slow slow_hot fast
export SLOW_LIB_FILES               = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES           = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES               = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND           = slang
export SYNTH_ARGS                   = -noabc
export ABC_AREA                     = 1

# The stock rule reads the period from the SDC in ns but hands it to abc as ps.
export ABC_CLOCK_PERIOD_IN_PS       = 50000

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION             = 40
export CORE_MARGIN                  = 4
export PLACE_DENSITY                = 0.60
export PRE_FLOORPLAN_TCL            = $(FLOW_DIR)/keep_cells.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The port budgets follow the built tree, so the post-CTS repair runs in
# post_cts.tcl after the constraints are read again.
export SKIP_CTS_REPAIR_TIMING       = 1
export POST_CTS_TCL                 = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN            = 0.1
export SETUP_SLACK_MARGIN           = 0.1
export TNS_END_PERCENT              = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED                      = 42
