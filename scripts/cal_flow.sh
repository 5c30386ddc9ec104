#!/usr/bin/env bash
# stock OpenROAD flow for vq_cal on sky130hd
set -euo pipefail
cd "$(dirname "$0")/.."

export TMPDIR=/tmp
work=build/cal_flow
logs=$work/logs/sky130hd/vq_cal/base
reports=$work/reports/sky130hd/vq_cal/base
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=$work NUM_CORES=2)

fail() {
  echo "cal_flow: $*" >&2
  exit 1
}

# start clean so that nothing stale is read back
rm -rf "$work"
mkdir -p "$work"

if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# routing violations
[[ -f $reports/5_route_drc.rpt ]] || fail "no detailed route report"
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json" 2>/dev/null || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "no routing violation count in $logs/5_2_route.json"
if [[ $drc == 0 && -s $reports/5_route_drc.rpt ]]; then
  fail "violation count is 0 but $reports/5_route_drc.rpt lists violations"
fi

# slack at each corner, on the routed layout
if ! "${flow[@]}" CAL_SDC=flow/constraint.sdc RUN_SCRIPT=flow/report_slack.tcl run \
    > "$work/slack.log" 2>&1; then
  fail "slack report failed, see $work/slack.log"
fi
figure() {
  local line
  line=$(grep -E "^$1 = -?[0-9]+\.[0-9]+$" "$work/slack.log") || fail "no $1 in $work/slack.log"
  [[ $(wc -l <<< "$line") == 1 ]] || fail "$1 printed more than once"
  echo "$line"
}
slow=$(figure slack_slow_ns)
fast=$(figure slack_fast_ns)

echo "drc_violations = $drc"
echo "$slow"
echo "$fast"
