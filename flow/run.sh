#!/usr/bin/env bash
# ==============================================================================
# run.sh  ORFS run of ledra_digital, RTL to final timing report
# ==============================================================================
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: run.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Stale results would let make skip a stage after a change to this folder.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/tmp"

# ORFS and its tools write beside their working directory and into TMPDIR,
# so both are kept inside the work folder.
mkdir -p "$work/tmp"
export TMPDIR="$work/tmp"
cd "$work"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
"${orfs[@]}" finish
"${orfs[@]}" run RUN_SCRIPT="$flow_dir/final_timing.tcl" RUN_LOG_NAME_STEM=7_final_timing
