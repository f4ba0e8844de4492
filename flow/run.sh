#!/usr/bin/env bash
# ==========================================================================================
# run.sh  stock ORFS flow of pll_ctrl and routed slack
# ==========================================================================================
# Usage: flow/run.sh [WORK_HOME]   (default build/flow/run)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/run}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-4}
settings=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

case "$work" in
  "$root"/build/*) ;;
  "$root"/*) echo "run.sh: $work is in the tree outside build/" >&2; exit 2 ;;
esac
for tool in make openroad yosys; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool is not on the path" >&2; exit 2; }
done
[ -f "$flow_home/Makefile" ] || { echo "run.sh: no ORFS flow in $flow_home" >&2; exit 2; }

# Output loads must match the netlists that the logic drives
python3 "$root/flow/loads.py" check || { echo "run.sh: output loads out of date" >&2; exit 2; }

# ------------------------------------------------------------------------------------------
# Stock flow from a clean folder
# ------------------------------------------------------------------------------------------
# A folder left from an earlier run is removed, because make would take its results as done.
rm -rf "$work"
mkdir -p "$work"
make -C "$flow_home" "${settings[@]}" > "$work/flow.log" 2>&1 || {
  echo "run.sh: the flow failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

# ------------------------------------------------------------------------------------------
# Routed slack, one corner loaded a session
# ------------------------------------------------------------------------------------------
results="$work/results/asap7/pll_ctrl/base"
library_list() {
  make -s -C "$flow_home" "${settings[@]}" "print-$1" | sed -n "s/^$1: //p"
}

run_slack() {
  local check=$1 libraries=$2
  [ -n "$libraries" ] || { echo "run.sh: no Liberty files for $check" >&2; exit 1; }
  SLACK_CHECK=$check SLACK_LIBS=$libraries SLACK_ODB="$results/6_final.odb" \
  SLACK_SPEF="$results/6_final.spef" SLACK_SDC="$root/flow/constraint.sdc" \
  SLACK_REPORT="$work/slack_$check.txt" \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$check.log" 2>&1 || {
    echo "run.sh: $check timing failed, see $work/slack_$check.log" >&2; exit 1; }
}

run_slack setup "$(library_list SLOW_LIB_FILES)"
run_slack hold  "$(library_list FAST_LIB_FILES)"
