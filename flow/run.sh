#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
log=$work/flow.log

# Run from a clean folder so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2
export WORK_HOME=$work
export FLOW_VARIANT=base

echo "flow: cinta_cal on sky130hd, log in $log"
start=$SECONDS
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish > "$log" 2>&1; then
  echo "flow: the flow stopped after $((SECONDS - start)) s, last lines of its log:" >&2
  tail -n 20 "$log" >&2
  exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"

# Read the figures
run=sky130hd/cinta_cal/base
cd "$root"
python3 -m measure.flow_report "$work/reports/$run" "$work/logs/$run"
