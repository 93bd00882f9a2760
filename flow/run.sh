#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}

# STOCK FLOW
# A clean work folder each time, because ORFS rebuilds nothing when only the configuration changed.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"
started=$SECONDS
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > flow.log 2>&1; then
  echo "the flow failed; the end of $work/flow.log:" >&2
  tail -n 30 flow.log | sed 's/^/  | /' >&2
  exit 1
fi
echo "flow finished in $(( SECONDS - started )) s"

suffix=ihp-sg13g2/vband_cal/base
logs=$work/logs/$suffix

# ROUTE VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
)
[[ $violations =~ ^[0-9]+$ ]] || { echo "no violation count in $logs/5_2_route.json" >&2; exit 1; }
drc=$work/reports/$suffix/5_route_drc.rpt
listed=$(grep -c "violation type" "$drc" || true)
if [[ ! -f $drc || $listed != "$violations" ]]; then
  echo "the router counts $violations violations, but $drc lists ${listed:-none}" >&2
  exit 1
fi

# SLACK AT EACH CORNER
# The session runs under the flow's own make, so that it gets the platform's Liberty lists. Its log
# goes through tee, which hides openroad's exit code, so the slack file is the sign that it finished.
declare -A slack
for corner in slow fast; do
  rm -f "slack_$corner.txt"
  make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" run \
    RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM="slack_$corner" \
    TIMING_CORNER=$corner SLACK_FILE="$work/slack_$corner.txt" > "slack_$corner.log" 2>&1 || true
  if [[ ! -s slack_$corner.txt ]]; then
    echo "timing at $corner did not finish; see $work/slack_$corner.log" >&2
    exit 1
  fi
  read -r setup hold half_setup half_hold unconstrained < "slack_$corner.txt"
  for value in "$setup" "$hold" "$half_setup" "$half_hold"; do
    [[ $value =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || { echo "no slack read at $corner ($value)" >&2; exit 1; }
  done
  # A slack says nothing about a path that is not timed.
  [[ $unconstrained =~ ^[0-9]+$ ]] || { echo "no count of untimed endpoints at $corner" >&2; exit 1; }
  if [[ $unconstrained != 0 ]]; then
    echo "$unconstrained endpoints are not timed at $corner; see $work/slack_$corner.log" >&2
    exit 1
  fi
  slack[$corner]=$(python3 -c "print(f'{min($setup, $hold):.4f}')")
  echo "$corner: setup $setup ns, hold $hold ns, half-cycle setup $half_setup ns and hold $half_hold ns into the window latches"
done

# FIGURES
echo "route_violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
