#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/sequencer/config.mk
out=${SIGNOFF_DIR:-$root/build/sequencer_flow}
work=$out/orfs
threads=2

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
  echo "sequencer_flow: $*" >&2
  exit 1
}

# FRESH FOLDER
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
# Make runs from the work folder because some steps write into the current
# folder, and FLOW_HOME may be read-only.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    NUM_CORES=$threads finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "flow failed, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/buka_sequencer/base
logs=$work/logs/ihp-sg13g2/buka_sequencer/base
reports=$work/reports/ihp-sg13g2/buka_sequencer/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "missing $file"
done

# ROUTE VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || fail "no violation count in $logs/5_2_route.json"

# CORNER TIMING
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A slack
for corner in slow fast; do
  log=$reports/timing_$corner.log
  if ! CORNER=$corner CORNER_LIB=$platform/lib/${liberty[$corner]} CORNER_REPORTS=$reports \
      FINAL_ODB=$results/6_final.odb RCX_RULES=$platform/rcx_patterns.rules \
      SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc \
      openroad -no_init -no_splash -threads $threads -exit "$root/flow/sequencer/corner_timing.tcl" \
      > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$corner timing failed, see $log"
  fi
  for check in setup hold; do
    value=$(sed -n "s/^corner_${corner}_${check}_slack_ns \([-0-9.]*\)$/\1/p" "$log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack in $log"
    slack[${check}_$corner]=$value
  done
done

# FIGURES
echo "route_violations = $violations"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
