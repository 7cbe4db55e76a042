#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
log=$work/flow.log
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd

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

# Simulate the routed netlist from power-up, once as built and once with the gate held open
results=$work/results/$run
gate=$work/gate
mkdir -p "$gate"
echo "flow: gate-level reset test of $results/6_final.v in $gate"
if ! iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=\#1 -s reset_test -o "$gate/reset_test.vvp" \
  "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
  benches/logic/reset_test.sv "$results/6_final.v" > "$gate/build.log" 2>&1; then
  echo "flow: Icarus cannot build the gate-level reset test:" >&2
  tail -n 20 "$gate/build.log" >&2
  exit 1
fi
vvp -n "$gate/reset_test.vvp" +vcd="$gate/gated.vcd" > "$gate/gated.log"
vvp -n "$gate/reset_test.vvp" +vcd="$gate/ungated.vcd" +hold_gate_enable > "$gate/ungated.log"

# Cut each run into its calibration and integration windows
python3 -m measure.flow_power windows "$gate/gated.vcd" "$gate/gated"
python3 -m measure.flow_power windows "$gate/ungated.vcd" "$gate/ungated"

# Find each window's power at tt with the routed parasitics
export POWER_LIBERTY=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export POWER_ODB=$results/6_final.odb
export POWER_SDC=$results/6_final.sdc
export POWER_SPEF=$results/6_final.spef
export POWER_SCOPE=reset_test/dut
for window in gated_calibration gated_integration ungated_integration; do
  echo "flow: power of $window"
  if ! POWER_VCD=$gate/$window.vcd POWER_REPORT=$gate/$window \
    openroad -no_init -exit flow/power.tcl > "$gate/$window.log" 2>&1; then
    echo "flow: OpenSTA stopped on $window, last lines of its log:" >&2
    tail -n 20 "$gate/$window.log" >&2
    exit 1
  fi
done

# Check the clock gate and read the gate-level figures
python3 -m measure.flow_power figures --netlist "$results/6_final.v" \
  --gate-report "$work/reports/$run/6_finish_clock_gate.rpt" \
  --reset-log "$gate/gated.log" --ungated-log "$gate/ungated.log" --power "$gate"
echo "flow: bench finished in $((SECONDS - start)) s"
