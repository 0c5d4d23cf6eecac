#!/usr/bin/env bash
# The event sequencer (rtl/sequencer.sv) through the kit's stock OpenROAD flow: ORFS under
# $FLOW_HOME, platform sky130hd, flow/config.mk and flow/sequencer.sdc (slow and fast corners,
# 5% derate). The flow runs in build/flow/ of the project (emptied first); nothing is written
# under $FLOW_HOME. measure/flow.py then prints, from the flow's own reports:
#   violations = N       routing DRC violations after detailed routing
#   setup_slack_ns = X   worst setup slack of the routed design, worst of both corners
#   hold_slack_ns = Y    worst hold slack, likewise
# A flow that stops, or a report that is missing or unread, ends with a non-zero status.
# Usage: bash flow/sequencer_flow.sh   (from anywhere; FLOW_HOME and PDK_ROOT set)
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
WORK=$ROOT/build/flow
rm -rf "$WORK"
mkdir -p "$WORK"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        KAZAN_ROOT="$ROOT" PDK_ROOT="$PDK_ROOT" > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "sequencer_flow: the flow stopped (see $WORK/flow.log)" >&2
    exit 1
fi
cd "$ROOT"
exec python3 -m measure.flow "$WORK"
