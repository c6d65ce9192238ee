#!/usr/bin/env bash
# Duty bench of the restorer with its sequencer in Icarus. Run from the project root with
# SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set, as signoff does. The argument mismatch
# runs the one case of bench duty_mismatch instead of the sign-off case.
set -euo pipefail

bench=${1:-duty}
[[ $bench == duty || $bench == mismatch ]] || { echo "duty: unknown bench $bench" >&2; exit 1; }

root=$(pwd)
dir=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the cell netlist}")
step_max=${DUTY_STEP:-10p}
parallel=${DUTY_JOBS:-1}
measure=$root/build/bin/lapel_measure
stdcells=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
cells="dcc_buf dcc_div2 dcc_core dcc_mux2 dcc_mux4 dcc_coarse dcc_tspc dcc_count"

fail() {
  echo "duty: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { print $1 }"
}

# The sweep runs outside signoff, whose time limit it exceeds. DUTY_EXPORT keeps the corner's
# header, netlist and .spiceinit in a folder for it, and runs nothing.
if [[ -n ${DUTY_EXPORT:-} ]]; then
  mkdir -p "$DUTY_EXPORT"
  cp "$header" "$DUTY_EXPORT/header.spice"
  cp "$netlist" "$DUTY_EXPORT/cells.spice"
  cp "${SPICE_USERINIT_DIR:?SPICE_USERINIT_DIR must name the folder of .spiceinit}/.spiceinit" "$DUTY_EXPORT/"
  exit 0
fi

[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -x $measure ]] || fail "$measure is missing; run make build first"
# a nominal run would give every sample the same duty and a sigma of zero
if [[ $bench == mismatch ]]; then
  [[ -n ${SIGNOFF_SEED:-} ]] || fail "bench duty_mismatch runs only as a mismatch sample, and SIGNOFF_SEED is empty"
  grep -qi '^\.lib .*_mismatch' "$header" || fail "the header $header loads no mismatch models"
fi
for cell in $cells; do
  grep -qi "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
level=$(calc "$vdd / 2")
export PDK=ihp-sg13g2

mkdir -p "$dir"
iverilog -g2012 -s dcc_bench_top -o "$dir/dcc_bench.vvp" "$root/benches/duty/dcc_bench_top.sv" "$root/rtl/lapel_dcc_seq.sv" \
  || fail "iverilog could not compile the sequencer"

# name, first input duty, second input duty (- for none), forced trim (-1 for the search),
# first code, code stride, code count
if [[ $bench == mismatch ]]; then
  cases=(
    "in50_code8 0.50 - -1 8 1 1"
  )
elif [[ -z ${DUTY_SWEEP:-} ]]; then
  cases=(
    "in30_in70 0.30 0.70 -1 5 1 7"
  )
else
  cases=(
    "in70_detect 0.70 - -1 5 1 7"
    "trim0 0.30 - 0 5 3 3"
    "trim1 0.30 - 1 5 3 3"
    "trim2 0.30 - 2 5 3 3"
    "trim3 0.30 - 3 5 3 3"
    "in50 0.50 - 0 5 6 2"
  )
fi

# least and largest pulse width, each period's share of the window's mean period
widths_of() {
  awk '$1 == "period_ps" { p = $3 } $1 == "duty_min_pct" { a = $3 } $1 == "duty_max_pct" { b = $3 }
    END { printf "%.1f %.1f\n", a * p / 100, b * p / 100 }' <<< "$1"
}

log_value() {
  awk -v key="$2" '$1 == key { print $2 }' "$dir/$1/ngspice.log"
}

run_case() {
  local name=$1 duty=$2 second=$3 trim=$4 first=$5 stride=$6 count=$7
  local work=$dir/$name passes=1
  [[ $second == - ]] && second=$duty || passes=2
  rm -rf "$work"
  mkdir -p "$work"
  cat > "$work/case.spice" <<EOF
.include "$header"
.include "$netlist"
.include "$root/circuits/dcc_cdl.sp"
.include "$root/circuits/dcc_restorer.sp"
.include "$stdcells"
.param input_duty=$duty second_duty=$second second_pass=$(( passes - 1 ))
.param trim_force=$(( trim < 0 ? 0 : 1 )) trim_value=$(( trim < 0 ? 0 : trim ))
.param code_first=$first code_stride=$stride code_count=$count
.param step_max=$step_max stop_max=1u
EOF
  cp "$root/benches/duty/duty.sp" "$work/duty.sp"

  local status=0
  TIMEFORMAT='%3U %3S %3R'
  { time (cd "$work" && ngspice -b duty.sp > ngspice.log 2>&1); } 2> "$work/cpu.txt" || status=$?
  awk '{ printf "%.1f\n", $1 + $2 }' "$work/cpu.txt" > "$work/cpu_s"
  (( status == 0 )) || fail "ngspice failed in case $name, see $work/ngspice.log"

  # state at the end first, since a case that never got ready leaves its measures undone
  local ended from to figures
  ended=$(awk '$1 == "end_s" { print $2 }' "$work/ngspice.log")
  [[ -n $ended ]] || fail "case $name stopped before its end, see $work/ngspice.log"
  if (( $(calc "($(log_value "$name" cal_fail) > 0.5)") )); then
    fail "case $name: the sequencer stopped in its fail state (cal_fail) at $ended s, trim $(log_value "$name" trim_code), period $(log_value "$name" period_steps) steps"
  fi
  [[ -n $(log_value "$name" ready_s) ]] || fail "case $name never raised ready within $ended s, see $work/ngspice.log"
  if grep -qE '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|interrupted due to error|[Tt]imestep too small|simulation\(s\) aborted|failed!' "$work/ngspice.log"; then
    fail "case $name reported an error, see $work/ngspice.log"
  fi
  (( $(calc "($ended < 0.999e-6)") )) || fail "case $name never finished its codes, see $work/ngspice.log"

  # no runt nor extra input edge while the input duty moves
  if (( passes == 2 )); then
    local period low high
    read -r _ from to < <(awk '$1 == "swap"' "$work/ngspice.log")
    figures=$("$measure" duty "$work/out.txt" 'v(clk_in)' --level "$level" --from "$from" --to "$to") \
      || fail "no input cycles in the swap of case $name"
    period=$(awk '$1 == "period_ps" { print $3 }' <<< "$figures")
    low=$(awk '$1 == "duty_min_pct" { print $3 }' <<< "$figures")
    high=$(awk '$1 == "duty_max_pct" { print $3 }' <<< "$figures")
    (( $(calc "($period > 1212 && $low > 20 && $high < 80)") )) \
      || fail "case $name: the input swap gave a runt or an extra edge (period $period ps, duty $low to $high %)"
  fi

  # duty and the widths at the output flop's set and reset inputs, one line a code window
  local pass k code output set_line reset_line
  : > "$work/duty.txt"
  while read -r _ pass k from to; do
    code=$(( first + k * stride ))
    output=$("$measure" duty "$work/out.txt" 'v(wclk)' --level "$level" --from "$from" --to "$to") \
      || fail "no output cycles in case $name, pass $pass, code $code"
    set_line=$("$measure" duty "$work/out.txt" 'v(xdcc.set)' --level "$level" --from "$from" --to "$to") \
      || fail "no set pulses in case $name, pass $pass, code $code"
    reset_line=$("$measure" duty "$work/out.txt" 'v(xdcc.rst)' --level "$level" --from "$from" --to "$to") \
      || fail "no reset pulses in case $name, pass $pass, code $code"
    echo "$name $pass $code $(awk '$1 == "duty_pct" { print $3 }' <<< "$output") $(widths_of "$set_line") $(widths_of "$reset_line")" >> "$work/duty.txt"
  done < <(awk '$1 == "window"' "$work/ngspice.log")
  [[ $(wc -l < "$work/duty.txt") -eq $(( passes * count )) ]] || fail "case $name measured fewer than $(( passes * count )) code windows"
}

# DUTY_JOBS runs cases side by side, one ngspice thread each
started=$SECONDS
names=()
for entry in "${cases[@]}"; do
  if [[ -n ${DUTY_CASES:-} && " $DUTY_CASES " != *" ${entry%% *} "* ]]; then
    continue
  fi
  names+=("${entry%% *}")
  while (( $(jobs -rp | wc -l) >= parallel )); do
    wait -n || fail "a case failed"
  done
  # shellcheck disable=SC2086
  run_case $entry &
done
while true; do
  status=0
  wait -n || status=$?
  (( status == 127 )) && break
  (( status == 0 )) || fail "a case failed"
done
(( ${#names[@]} > 0 )) || fail "DUTY_CASES names no case of this run"
table=$dir/duty_table.txt
for name in "${names[@]}"; do
  cat "$dir/$name/duty.txt"
done > "$table"

# columns: case, pass, code, duty, set width least and largest, reset width least and largest
worst() {
  awk -v pattern="$1" '($1 " " $2) ~ pattern {
      error = $4 - $3 * 6.25; if (error < 0) error = -error
      if (error > worst) worst = error
    } END { printf "%.3f\n", worst }' "$table"
}

widths() {
  awk -v pattern="$1" -v suffix="$2" '$1 ~ pattern {
      if (n++ == 0) { a = $5; b = $6; c = $7; d = $8 }
      if ($5 < a) a = $5; if ($6 > b) b = $6; if ($7 < c) c = $7; if ($8 > d) d = $8
    } END {
      printf "set_width_min%s_ps = %.1f\nset_width_max%s_ps = %.1f\n", suffix, a, suffix, b
      printf "reset_width_min%s_ps = %.1f\nreset_width_max%s_ps = %.1f\n", suffix, c, suffix, d
    }' "$table"
}

ready_ns() {
  calc "$(log_value "$1" ready_s) * 1e9" | xargs printf '%.2f\n'
}

cpu_total=$(for name in "${names[@]}"; do cat "$dir/$name/cpu_s"; done | awk '{ s += $1 } END { printf "%.1f\n", s }')

if [[ $bench == mismatch ]]; then
  awk '{ printf "duty_50_pct = %.3f\n", $4 }' "$dir/in50_code8/duty.txt"
  echo "ready_ns = $(ready_ns in50_code8)"
  echo "trim_code = $(log_value in50_code8 trim_code)"
  echo "period_steps = $(log_value in50_code8 period_steps)"
  echo "offset_half_steps = $(log_value in50_code8 offset_half_steps)"
elif [[ -z ${DUTY_SWEEP:-} ]]; then
  echo "duty_error_pts = $(worst '^in30_in70 ')"
  echo "duty_error_in30_pts = $(worst '^in30_in70 0$')"
  echo "duty_error_in70_pts = $(worst '^in30_in70 1$')"
  echo "ready_ns = $(ready_ns in30_in70)"
  widths '^in30_in70$' ""
  echo "cal_fail = $(log_value in30_in70 cal_fail)"
  echo "trim_code = $(log_value in30_in70 trim_code)"
  echo "period_steps = $(log_value in30_in70 period_steps)"
  echo "offset_half_steps = $(log_value in30_in70 offset_half_steps)"
  awk -v i="$(log_value in30_in70 supply_a)" -v v="$vdd" 'BEGIN { printf "supply_ma = %.3f\npower_mw = %.3f\n", -i * 1e3, -i * v * 1e3 }'
else
  for name in "${names[@]}"; do
    echo "duty_error_${name}_pts = $(worst "^$name ")"
    echo "ready_${name}_ns = $(ready_ns "$name")"
    widths "^$name\$" "_$name"
    echo "cal_fail_$name = $(log_value "$name" cal_fail)"
    echo "trim_code_$name = $(log_value "$name" trim_code)"
    echo "period_steps_$name = $(log_value "$name" period_steps)"
    echo "offset_half_steps_$name = $(log_value "$name" offset_half_steps)"
  done
fi
echo "cpu_s = $cpu_total"
echo "run_s = $(( SECONDS - started ))"
