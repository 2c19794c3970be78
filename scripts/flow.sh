#!/usr/bin/env bash
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make openroad yosys python3 /usr/bin/time; do command -v "$tool" >/dev/null || fail "missing tool: $tool"; done

# NETLIST
# The flow places the mapped netlist that the transistor benches simulate, not a synthesis of its own.
mapped="$root/build/rtl/hakea_ctrl.v"
[ -f "$mapped" ] || fail "missing $mapped, which make rtl writes"
python3 "$root/scripts/same_netlist.py" "$mapped" "${SIGNOFF_NETLIST:-$root/build/rtl/hakea_ctrl.spice}" ||
  fail "the mapped netlist is not the one that the benches simulate"

cores=$(nproc)
[ "$cores" -le 2 ] || cores=2

export PROJECT_ROOT="$root"
export HAKEA_SDC="$root/flow/constraint.sdc"
platform=ihp-sg13g2
design=hakea_ctrl
results="$work/results/$platform/$design/base"
logs="$work/logs/$platform/$design/base"
reports="$work/reports/$platform/$design/base"

# FLOW
# A fresh run each time, so that no step is skipped on an old result.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"
status=0
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  SYNTH_NETLIST_FILES="$mapped" \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped (exit $status), see $work/flow.log"
fi

# ROUTER VIOLATIONS
# The router's last summary in its log must agree with the count in its metrics.
route_log="$logs/5_2_route.log"
route_metrics="$logs/5_2_route.json"
[ -f "$route_log" ] || fail "missing $route_log"
[ -f "$route_metrics" ] || fail "missing $route_metrics"
violations=$(python3 - "$route_metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics.get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no integer detailedroute__route__drc_errors in " + sys.argv[1])
print(value)
PY
) || fail "router violations not read"
last=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$last" ] || fail "no violation count in $route_log"
[ "$last" = "$violations" ] || fail "router log says $last violations, metrics $violations"

# TIMING
# One corner at a time, each with its own Liberty only.
for corner in slow fast; do
  case $corner in
    slow) libs="$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) libs="$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  TIMING_CORNER=$corner TIMING_LIBS="$libs" TIMING_RESULTS="$results" \
    TIMING_REPORT="$reports/timing_$corner.rpt" \
    openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$logs/timing_$corner.log" 2>&1 ||
    fail "timing at $corner stopped, see $logs/timing_$corner.log"
done

setup=""
hold=""
for corner in slow fast; do
  report="$reports/timing_$corner.rpt"
  [ -f "$report" ] || fail "missing $report"
  for kind in setup hold; do
    value=$(sed -n "s/^${kind}_slack_ns \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$report")
    [ -n "$value" ] || fail "no $kind slack in $report"
    # An unconstrained design reports an infinite slack, which must not pass.
    awk -v v="$value" 'BEGIN { exit !(v > -100 && v < 100) }' || fail "$kind slack $value ns at $corner is not a path's"
    if [ "$kind" = setup ]; then current=$setup; else current=$hold; fi
    if [ -z "$current" ] || awk -v a="$value" -v b="$current" 'BEGIN { exit !(a < b) }'; then
      current=$value
    fi
    if [ "$kind" = setup ]; then setup=$current; else hold=$current; fi
  done
done

read -r wall user system < "$work/flow.time" || fail "no time in $work/flow.time"
echo "stock flow: $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s CPU, in $work"
echo "router_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
