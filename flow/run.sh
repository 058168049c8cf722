#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  Stock ORFS flow and final timing of trim_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS at $FLOW_HOME" >&2; exit 1; }

# Every run starts from an empty folder, so no stage is reused.
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# flow
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the ORFS run failed, see $work/flow.log" >&2
  exit 1
fi

# settings the flow used
setting() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
export FLOW_RESULTS=$(setting RESULTS_DIR)
export FLOW_REPORTS=$(setting REPORTS_DIR)
export FLOW_LOGS=$(setting LOG_DIR)
export SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
export FAST_LIB_FILES=$(setting FAST_LIB_FILES)
export FLOW_SDC=$root/flow/constraint.sdc

# final timing
log=$work/final_timing.log
if ! openroad -exit -no_init -threads 1 "$root/flow/final_timing.tcl" > "$log" 2>&1; then
  cat "$log" >&2
  exit 1
fi
figures=$(grep -E '^(route_violations|setup_slack_ns|hold_slack_ns) = ' "$log" || true)
[ "$(printf '%s\n' "$figures" | grep -c .)" -eq 3 ] || { echo "flow: figures missing from $log" >&2; exit 1; }
printf '%s\n' "$figures"
