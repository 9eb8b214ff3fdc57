#!/bin/sh
# Humlad control register flow

set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"

# Clear the last run, because the figures must come from this one
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the flow through to the finished layout
echo "flow: humlad_ctrl in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/humlad_ctrl/config.mk" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: failed, see $work/flow.log" >&2; exit 1; }
echo "flow: finished, log in $work/flow.log"
