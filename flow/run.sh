#!/usr/bin/env bash
# The decoder through the stock OpenROAD-flow-scripts flow (sky130hd): synthesis, floorplan,
# placement, clock tree, global and detailed routing, antenna repair and the final timing
# report with extraction, at the slow and fast corners with a 5% derate (flow/config.mk,
# flow/constraint.sdc).  Then it prints the sign-off figures, read from the flow's own
# reports by flow/reports.py:
#   violations = N        detailed-routing DRC violations plus antenna violations
#   setup_slack_ns = X    worst setup slack over both corners, derated
#   hold_slack_ns = Y     worst hold slack over both corners, derated
# Run folder: $SIGNOFF_DIR when signoff runs it, else build/flow (emptied first).  A failed
# flow step, or a report that is missing or unreadable, fails the script.
#
# Usage: flow/run.sh     (from anywhere; FLOW_HOME and PDK_ROOT from the environment, default
#                        /opt/orfs/flow and /opt/pdk; FLOW_CORES threads, default 1)
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
RUN="${SIGNOFF_DIR:-$ROOT/build/flow}"
JOBS="${FLOW_CORES:-1}"

[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: no sky130_fd_sc_hd Liberty under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }

WORK="$RUN/orfs"
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
      ADAMOD_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES="$JOBS" finish > "$WORK/flow.log" 2>&1; then
  tail -40 "$WORK/flow.log" >&2
  echo "flow: the OpenROAD flow failed (log: $WORK/flow.log)" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s (log: $WORK/flow.log)" >&2

SUB=sky130hd/adamod_dec/base
python3 "$ROOT/flow/reports.py" "$WORK/reports/$SUB" "$WORK/logs/$SUB" "$WORK/results/$SUB"
