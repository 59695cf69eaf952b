#!/bin/sh
# SAR logic through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export PROJECT_ROOT="$root"

# start from a clean work area, as the flow does not track its configuration
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# run every stage to the final report
echo "flow: sar_logic on sky130hd in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 "$@" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: failed, see $work/flow.log"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"
