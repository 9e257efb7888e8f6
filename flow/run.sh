#!/bin/sh
# Test controller flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow through to the final report
echo "flow: test_controller on sky130hd, TCK at 20 MHz, into $work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  echo "flow: failed, see $work/flow.log"
  exit 1
}

# Check the results that the benches read
results="$work/results/sky130hd/test_controller/base"
for file in 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
  test -s "$results/$file" || { echo "flow: no $file in $results"; exit 1; }
done

# Convert the gates, supplies included, to a SPICE subcircuit
RESULTS_DIR="$results" NETLIST="$work/test_controller_pg.v" \
  openroad -exit -no_init -threads 1 "$root/flow/netlist.tcl" > "$work/netlist.log" 2>&1 || {
  tail -20 "$work/netlist.log"
  exit 1
}
python3 "$root/scripts/gate_netlist.py" "$work/test_controller_pg.v" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" "$work/test_controller.spice"
echo "flow: done, results in $results"
