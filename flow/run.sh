#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow to a detailed route: flow/run.sh [WORK]
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Under signoff the flow runs afresh in the bench's own folder; from make, in build/flow/orfs.
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=${1:-$SIGNOFF_DIR/orfs}
else
    work=${1:-build/flow/orfs}
fi
inputs=(rtl/tcam_seq.sv rtl/latch_map.v flow/config.mk flow/tcam_seq.sdc flow/pdn.tcl
        flow/place.tcl flow/report.tcl flow/run.sh)

# A routed build of exactly these inputs is kept; any other is started afresh, because
# the stock flow's own dependencies miss the SDC and the hooks.
stamp=$(cat "${inputs[@]}" | sha256sum | cut -d' ' -f1)
if [[ "$(cat "$work/inputs.sha256" 2>/dev/null)" != "$stamp" ]]; then
    rm -rf "$work"
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")
results=$work/results/sky130hd/tcam_seq/base

# synthesis to detailed route
if ! "${orfs[@]}" route > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    echo "flow failed: $work/flow.log" >&2
    exit 1
fi
echo "$stamp" > "$work/inputs.sha256"

# extraction, netlist and figures
rm -f "$results/figures.txt"
if ! "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/report.tcl" RUN_LOG_NAME_STEM=report > "$work/report.log" 2>&1; then
    tail -n 20 "$work/report.log"
    echo "report failed: $work/report.log" >&2
    exit 1
fi
for name in setup_slack_ns hold_slack_ns route_violations; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$results/figures.txt" \
        || { echo "no figure $name in $results/figures.txt" >&2; exit 1; }
done
cat "$results/figures.txt"
