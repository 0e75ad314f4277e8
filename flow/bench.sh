#!/usr/bin/env bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/flow_bench}
mkdir -p "$out"
work=$out/flow
rm -rf "$work"

# STOCK FLOW
# One thread, so that the run shares the machine with the other benches. One
# and four threads gave the same routed netlist.
if ! WORK_HOME=$work NUM_CORES=1 bash flow/run.sh > "$out/flow.log" 2>&1; then
    echo "flow bench: the stock flow failed, see $out/flow.log" >&2
    exit 1
fi

# SLACK AND ROUTING
FLOW_WORK=$work bash flow/report.sh

# COMMITTED NETLIST
# The power bench runs the committed copy, so it must match this run's routed result
python3 flow/cells_netlist.py --results "$work/results/ihp-sg13g2/sar_ctrl/base" \
    --out "$out/sar_ctrl_cells.sp"
differences=$( (diff flow/sar_ctrl_cells.sp "$out/sar_ctrl_cells.sp" || true) | grep -c '^[<>]' || true)
echo "routed_netlist_differences = $differences"
