#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
stage=${1:-all}
run=${SIGNOFF_DIR:-build/flow}
work=$run/orfs
results=$work/results/ihp-sg13g2/liras/base
logs=$work/logs/ihp-sg13g2/liras/base
reports=$work/reports/ihp-sg13g2/liras/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ $stage == all || $stage == route ]] || fail "unknown stage $stage, give all or route"

# tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the flow's Makefile"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool is missing"
done

mkdir -p "$run"
rm -rf "$work" "$run/copies" "$run/flow.csv" "$run"/report_*.log

# stock flow, two threads at most
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
    finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow stopped, see $run/flow.log"
fi
echo "flow took $((SECONDS - start)) s"

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.log" "$logs/5_2_route.json"; do
  [[ -s $file || ($file == *.rpt && -e $file) ]] || fail "$file is missing"
done

# router's final count, from its log and its metrics
logged=$(grep -E 'DRT-0199\]\s+Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+\.?$' | tr -d . || true)
metric=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$logs/5_2_route.json" | grep -oE '[0-9]+$' || true)
[[ -n $logged && -n $metric ]] || fail "no violation count in the router's log or metrics"
[[ $logged == "$metric" ]] || fail "router's log says $logged violations, its metrics $metric"
[[ $stage == all ]] || exit 0

# one corner a session
sessions=("slow timing" "fast timing" "slow pulse" "fast pulse")
for session in "${sessions[@]}"; do
  read -r corner mode <<< "$session"
  log=$run/report_${corner}_$mode.log
  if ! LIRAS_RESULTS=$results LIRAS_SDC=flow/constraint.sdc LIRAS_COPY_DIR=$run/copies \
      LIRAS_CORNER=$corner LIRAS_MODE=$mode \
      openroad -no_splash -threads 2 -exit flow/report.tcl > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the $corner $mode report stopped, see $log"
  fi
done

value() {
  local found
  found=$(grep -E "^$1 = " "$run/report_$2.log" | tail -n 1 | awk '{print $3}' || true)
  [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 in $run/report_$2.log"
  echo "$found"
}

lower() {
  awk -v a="$1" -v b="$2" 'BEGIN {print (a < b) ? a : b}'
}

setup_slow=$(value setup_slack_slow_ns slow_timing)
setup_fast=$(value setup_slack_fast_ns fast_timing)
hold_slow=$(value hold_slack_slow_ns slow_timing)
hold_fast=$(value hold_slack_fast_ns fast_timing)
pulse_slow=$(value pulse_width_slack_slow_ns slow_pulse)
pulse_fast=$(value pulse_width_slack_fast_ns fast_pulse)

figures=(
  "setup_slack_ns $(lower "$setup_slow" "$setup_fast")"
  "hold_slack_ns $(lower "$hold_slow" "$hold_fast")"
  "drc_violations $logged"
  "setup_slack_slow_ns $setup_slow"
  "setup_slack_fast_ns $setup_fast"
  "hold_slack_slow_ns $hold_slow"
  "hold_slack_fast_ns $hold_fast"
  "pulse_width_slack_slow_ns $pulse_slow"
  "pulse_width_slack_fast_ns $pulse_fast"
)

echo "name,value" > "$run/flow.csv"
for pair in "${figures[@]}"; do
  read -r name number <<< "$pair"
  echo "$name = $number"
  echo "$name,$number" >> "$run/flow.csv"
done

for pattern in '^cells' '^core area' '^worst setup path' '^worst hold path' '^narrowest pulse'; do
  lines=$(cat "$run"/report_*.log | grep -E "$pattern" || true)
  [[ -n $lines ]] || fail "no line for $pattern in the reports"
  echo "$lines"
done
