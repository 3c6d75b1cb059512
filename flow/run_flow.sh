#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh  restore sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

# make runs in the work folder because some steps write files to the
# current folder
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Slack is the flow's final metric (6_report), which times the routed design
# with OpenRCX parasitics, both corners loaded and the SDC's derates. The
# violation count is the detailed router's last.
logs=$work/logs/ihp-sg13g2/restore_seq/base

metric() {
    python3 - "$logs/$1" "$2" <<'PY'
import json, sys
path, key = sys.argv[1:]
value = json.load(open(path)).get(key)
# OpenSTA gives a design with no timed path a slack of about 1e30
if isinstance(value, bool) or not isinstance(value, (int, float)) or not abs(value) < 1e6:
    sys.exit(f"run_flow.sh: no usable {key} in {path}")
print(value)
PY
}

setup=$(metric 6_report.json finish__timing__setup__ws)
hold=$(metric 6_report.json finish__timing__hold__ws)
violations=$(metric 5_2_route.json detailedroute__route__drc_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
