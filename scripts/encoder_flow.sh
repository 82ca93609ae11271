#!/usr/bin/env bash
# Encoder place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/encoder_flow
design=$root/flow/encoder/config.mk
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design" WORK_HOME="$work" NUM_CORES=2)
stage=sky130hd/encoder/base

fail() {
    echo "encoder_flow: $1" >&2
    # Prefix the log's lines, so that none reads as a figure
    tail -n 40 "$work/flow.log" | sed 's/^/flow.log: /' >&2 || true
    exit 1
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the stock flow through detailed routing
echo "encoder_flow: synthesis to detailed routing in $work"
"${flow_make[@]}" route > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

# Time the routed block at both corners
echo "encoder_flow: extraction and timing"
"${flow_make[@]}" run RUN_SCRIPT="$root/scripts/encoder_timing.tcl" \
    ENCODER_TIMING_REPORT="$work/timing.rpt" >> "$work/flow.log" 2>&1 \
    || fail "the timing run stopped, see $work/flow.log"

# Read the figures
exec python3 "$root/scripts/encoder_flow_figures.py" "$work/timing.rpt" \
    "$work/reports/$stage/5_route_drc.rpt" "$work/logs/$stage/5_2_route.json"
