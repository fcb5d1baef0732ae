#!/usr/bin/env bash
# OpenROAD flow of the conversion control
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=sky130hd/control/base

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow from synthesis to the final report
# The tools write scratch files into their working folder, so they run inside build/flow.
echo "flow: running OpenROAD-flow-scripts on rtl/control.sv in build/flow"
start=$SECONDS
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" >"$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# Write the routed netlist as CDL with the flow's own writer
results=$work/results/$design
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "$results/6_final.cdl" >>"$work/flow.log" 2>&1); then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the CDL writer failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: finished in $((SECONDS - start)) s"

# Read the figures from the flow's reports and metrics
python3 "$root/scripts/flow_figures.py" "$work/reports/$design" "$work/logs/$design"
