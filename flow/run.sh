#!/usr/bin/env bash
set -euo pipefail

if [[ -z "${SIGNOFF_DIR:-}" ]]; then
  echo "run.sh: SIGNOFF_DIR is not set" >&2
  exit 1
fi
if [[ -z "${FLOW_HOME:-}" || ! -r "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not hold the OpenROAD flow's Makefile" >&2
  exit 1
fi
root=$(pwd)
run_dir=$(realpath "$SIGNOFF_DIR")
work=$run_dir/orfs
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/lapel/base
logs=$work/logs/ihp-sg13g2/lapel/base
reports=$work/reports/ihp-sg13g2/lapel/base
figures=$run_dir/timing
flow_threads=${FLOW_THREADS:-2}

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# stock flow
rm -rf "$work" "$figures"
mkdir -p "$work" "$figures"
start=$(date +%s)
status=0
/usr/bin/time -f '%U %S' -o "$run_dir/flow_cpu.txt" \
  make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$flow_threads" > "$run_dir/flow.log" 2>&1 || status=$?
end=$(date +%s)
if [[ $status -ne 0 ]]; then
  tail -n 40 "$run_dir/flow.log" >&2
  fail "the flow stopped with status $status, see $run_dir/flow.log"
fi
for file in 6_final.odb 6_final.spef; do
  [[ -r $results/$file ]] || fail "the flow wrote no $results/$file"
done

# timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LAPEL_RESULTS=$results LAPEL_SDC=$root/flow/constraint.sdc LAPEL_LIBERTY=$liberty \
    LAPEL_CORNER=$corner LAPEL_REPORTS=$figures \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$figures/$corner.log" 2>&1 || { tail -n 20 "$figures/$corner.log" >&2; fail "timing at $corner stopped"; }
  for name in setup_slack_ns hold_slack_ns; do
    value=$(sed -nE "s/^$name = (-?[0-9]+\.[0-9]+)$/\1/p" "$figures/$corner.log")
    [[ -n $value ]] || fail "no $name in $figures/$corner.log"
    echo "$value" > "$figures/${name}_$corner"
  done
  for report in electrical check_setup setup_violators hold_violators; do
    [[ -r $figures/${report}_$corner.rpt ]] || fail "timing at $corner wrote no ${report}_$corner.rpt"
  done
  grep -c 'VIOLATED' "$figures/electrical_$corner.rpt" > "$figures/electrical_$corner" || true
  if grep -qE '^Warning: There (is|are) [0-9]+ ' "$figures/check_setup_$corner.rpt"; then
    cat "$figures/check_setup_$corner.rpt" >&2
    fail "check_setup at $corner is not clean"
  fi
done

worst() {
  awk 'NR == 1 || $1 < least { least = $1 } END { printf "%.4f\n", least }' "$@"
}

# routing and antenna violations
drc_report=$reports/5_route_drc.rpt
[[ -r $drc_report ]] || fail "the flow wrote no $drc_report"
drc=$(grep -c '^ *violation type:' "$drc_report" || true)
route_log=$logs/5_2_route.log
[[ -r $route_log ]] || fail "the flow wrote no $route_log"
antenna_line=$(grep -E 'ANT-0002|Found [0-9]+ net violations' "$route_log" | tail -n 1)
[[ -n $antenna_line ]] || fail "no antenna check result in $route_log"
antenna=$(sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p' <<< "$antenna_line")
[[ -n $antenna ]] || fail "cannot read the antenna count from: $antenna_line"

# cells and area, from the final report
final_log=$logs/6_report.log
[[ -r $final_log ]] || fail "the flow wrote no $final_log"
area=$(sed -nE 's/^Design area ([0-9.]+) um\^2 .*/\1/p' "$final_log" | tail -n 1)
[[ -n $area ]] || fail "no design area in $final_log"
cells=$(awk '/^Cell type report:/ { found = 1 } found && /^ *Fill cell/ { fill = $3 }
  found && /^ *Total/ { if (fill != "") print $2 - fill; exit }' "$final_log")
[[ -n $cells ]] || fail "no cell count in $final_log"

cpu=$(awk '{ printf "%.0f\n", $1 + $2 }' "$run_dir/flow_cpu.txt")
echo "setup_slack_slow_ns = $(cat "$figures/setup_slack_ns_slow")"
echo "setup_slack_fast_ns = $(cat "$figures/setup_slack_ns_fast")"
echo "hold_slack_slow_ns = $(cat "$figures/hold_slack_ns_slow")"
echo "hold_slack_fast_ns = $(cat "$figures/hold_slack_ns_fast")"
echo "setup_slack_ns = $(worst "$figures"/setup_slack_ns_*)"
echo "hold_slack_ns = $(worst "$figures"/hold_slack_ns_*)"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
echo "electrical_violations = $(cat "$figures"/electrical_slow "$figures"/electrical_fast | awk '{ sum += $1 } END { print sum }')"
echo "cells = $cells"
echo "area_um2 = $area"
echo "flow_minutes = $(awk -v s="$((end - start))" 'BEGIN { printf "%.1f\n", s / 60 }')"
echo "flow_cpu_s = $cpu"
