#!/usr/bin/env bash
# Calibration logic through OpenROAD

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
work=$(cd "$(dirname "$work")" && pwd)/$(basename "$work")
threads=${FLOW_THREADS:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Start from the RTL as it stands
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

# Run the stock flow to the routed and reported design
echo "flow: snica_cal in $work, $threads threads"
status=0
make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" SNICA_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$threads" \
    > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log"
    echo "flow: make stopped with status $status, see $work/flow.log"
    exit "$status"
fi

# Print the figures from the flow's reports
echo "flow: routed, reading the reports"
python3 -m snica.flow_report "$work"
