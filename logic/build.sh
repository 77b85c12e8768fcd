#!/usr/bin/env bash
# alp_ctrl through the stock flow to a routed netlist, then to a SPICE subcircuit of the kit's cells
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/alp_ctrl/base
reports=$work/reports/ihp-sg13g2/alp_ctrl/base
out=$root/build/logic

for tool in openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not name the OpenROAD flow scripts" >&2
    exit 1
fi

# A fresh run every time, so that no step is taken over from an older RTL
rm -rf "$work" "$out"
mkdir -p "$work" "$out"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
        >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

python3 logic/gates_to_spice.py "$results/6_final.v" "$out/alp_ctrl.spice" \
    --ports "clk rst_n lp lp_bias valid" --state "$out/alp_ctrl_state.inc"

if [ ! -f "$reports/5_route_drc.rpt" ]; then
    echo "no route DRC report in $reports" >&2
    exit 1
fi
echo "cells = $(grep -c '^X' "$out/alp_ctrl.spice")"
echo "route_violations = $(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)"
echo "flow_seconds = $seconds"
