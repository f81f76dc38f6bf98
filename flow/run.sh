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

# Yosys waits for the echo of each abc command through readline, and with no
# TERM an echo over 79 columns never matches, so synthesis hangs at no CPU.
# TMPDIR must stay short: signoff's own /tmp, or a folder made under it.
case "${TMPDIR:-}" in
    /tmp | /tmp/) ;;
    *)
        TMPDIR=$(mktemp -d /tmp/ledra.XXXXXX)
        trap 'rm -rf "$TMPDIR"' EXIT
        ;;
esac
export TMPDIR
cd "$work"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
"${orfs[@]}" finish
"${orfs[@]}" run RUN_SCRIPT="$flow_dir/final_timing.tcl" RUN_LOG_NAME_STEM=7_final_timing
