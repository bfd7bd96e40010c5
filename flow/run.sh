#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/encoder/flow
results=$work/results/sky130hd/lodex_encoder/base
mkdir -p "$work"

export ENCODER_SOURCE=$root
export ENCODER_SDC=$root/flow/lodex_encoder.sdc
export ENCODER_RESULTS=$results

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

if ! openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta.log" 2>&1; then
    tail -30 "$work/sta.log" >&2
    echo "run.sh: OpenSTA failed, see $work/sta.log" >&2
    exit 1
fi

# worst of both corners
worst() {
    awk -v check="$1" '$1 == "slack" && $3 == check && $4 ~ /^-?[0-9.]+(e-?[0-9]+)?$/ {
        n++; if (n == 1 || $4 < w) w = $4 } END { if (n == 2) print w }' "$work/sta.log"
}
setup=$(worst setup)
hold=$(worst hold)

# the router writes a report only when violations are left
route_log=$work/logs/sky130hd/lodex_encoder/base/5_2_route.log
route_report=$work/reports/sky130hd/lodex_encoder/base/5_route_drc.rpt
violations=$(grep -oE 'Number of violations = [0-9]+' "$route_log" 2>/dev/null | tail -1 | grep -oE '[0-9]+$' || true)
if [[ -z $violations && -s $route_report ]]; then
    violations=$(grep -c 'violation type' "$route_report" || true)
fi

if [[ -z $setup || -z $hold || -z $violations ]]; then
    echo "run.sh: a figure is missing (setup '$setup', hold '$hold', violations '$violations'), see $work" >&2
    exit 1
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
