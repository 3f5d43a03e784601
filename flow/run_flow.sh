#!/usr/bin/env bash
# zebdualrate_output through the stock OpenROAD flow, then its slack and route violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build}" && cd "${SIGNOFF_DIR:-$root/build}" && pwd)/flow
platform=ihp-sg13g2
design=zebdualrate_output
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# A previous run's results must never be read as this run's.
rm -rf "$work"
mkdir -p "$work"

flow_settings=(
  -f "$FLOW_HOME/Makefile"
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  FLOW_VARIANT=base
  NUM_CORES=1
)
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base

# the stock flow, synthesis to the final layout
start=$(date +%s)
if ! (cd "$work" && make "${flow_settings[@]}" finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "logic_flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "logic_flow: the flow took $(( $(date +%s) - start )) s" >&2

# timing at both corners
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "logic_flow: $results/$file is missing" >&2; exit 1; }
done
timing=$work/timing.rpt
RESULTS_DIR=$results PLATFORM_DIR="$FLOW_HOME/platforms/$platform" \
  SDC_FILE="$root/flow/constraint.sdc" TIMING_REPORT="$timing" \
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/report_timing.tcl" \
  > "$work/timing.log" 2>&1 || { echo "logic_flow: timing report failed, see $work/timing.log" >&2; exit 1; }

python3 - "$timing" "$logs/5_2_route.json" <<'PYTHON'
import json
import math
import sys

timing_path, route_path = sys.argv[1:]

slack = {}
with open(timing_path) as report:
    for line in report:
        words = line.split()
        if len(words) != 3 or words[0] not in ("setup", "hold") or words[1] not in ("slow", "fast"):
            sys.exit(f"logic_flow: unparsed line in {timing_path}: {line.rstrip()}")
        value = float(words[2])
        if not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"logic_flow: {words[0]} slack at {words[1]} is {words[2]}, no constrained path")
        slack[words[0], words[1]] = value
expected = {(check, corner) for check in ("setup", "hold") for corner in ("slow", "fast")}
if set(slack) != expected:
    sys.exit(f"logic_flow: {timing_path} lacks {sorted(expected - set(slack))}")

with open(route_path) as metrics:
    violations = json.load(metrics).get("detailedroute__route__drc_errors")
if not isinstance(violations, int):
    sys.exit(f"logic_flow: no detailed-route violation count in {route_path}")

for (check, corner), value in sorted(slack.items()):
    print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)
print(f"setup_slack_ns = {min(slack['setup', c] for c in ('slow', 'fast')):.3f}")
print(f"hold_slack_ns = {min(slack['hold', c] for c in ('slow', 'fast')):.3f}")
print(f"drc_violations = {violations}")
PYTHON
