#!/usr/bin/env bash
# Bench of the duty-cycle timing core alone. Run from the project root with SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST set, as signoff does.
set -euo pipefail

root=$(pwd)
dir=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the cell netlist}")
parallel=${CORE_JOBS:-1}
measure=$root/build/bin/lapel_measure
stdcells=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
cells="dcc_core"

# The drivers and loads around the core are the bench's own, taken from the restorer's schematic
# cells, so that the row judges the drawn core and nothing else.
fixtures="dcc_buf dcc_div2 dcc_mux2 dcc_mux4 dcc_tspc dcc_count"
code_first=5
code_count=7
code_periods=4

fail() {
  echo "core: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { print $1 }"
}

[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -r $stdcells ]] || fail "cannot read the standard cells $stdcells"
[[ -x $measure ]] || fail "$measure is missing; run make build first"
for cell in $cells; do
  grep -qi "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
fixture_lines=""
for cell in $fixtures; do
  [[ -r $root/circuits/$cell.sp ]] || fail "cannot read the fixture $root/circuits/$cell.sp"
  fixture_lines+=".include \"$root/circuits/$cell.sp\""$'\n'
done
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
level=$(calc "$vdd / 2")
export PDK=ihp-sg13g2
mkdir -p "$dir"

# Trim codes that put one period within coarse cells 10 to 15 at the corner, the only ones that
# the trim search can select: at tt codes 3 and up, and at slow codes 1 and up, leave the period
# under ten cells.
case ${SIGNOFF_CORNER:?SIGNOFF_CORNER must name the corner} in
  tt) trims="0 2" ;;
  slow) trims="0" ;;
  fast) trims="0 3" ;;
  *) fail "no trim codes are set for corner $SIGNOFF_CORNER" ;;
esac

# name, input duty, trim code
cases=()
for trim in $trims; do
  cases+=("in30_trim$trim 0.30 $trim" "in70_trim$trim 0.70 $trim")
done

figure() {
  awk -v key="$1" '$1 == key { print $3 }' <<< "$2"
}

# a mean period this far from the word clock's means a missing or an extra edge
period_ok() {
  (( $(calc "($1 > 1200 && $1 < 1300)") ))
}

# mean high time of SIG over the window in ps, one pulse a word cycle
width_of() {
  local figures period
  figures=$("$measure" duty "$1" "$2" --level "$level" --from "$3" --to "$4") || return 1
  period=$(figure period_ps "$figures")
  period_ok "$period" || { echo "core: $2 has a mean period of $period ps" >&2; return 1; }
  calc "$(figure duty_pct "$figures") * $period / 100"
}

run_deck() {
  local work=$1 name=$2 status=0
  TIMEFORMAT='%3U %3S %3R'
  { time (cd "$work" && ngspice -b core.sp > ngspice.log 2>&1); } 2> "$work/cpu.txt" || status=$?
  awk '{ printf "%.1f\n", $1 + $2 }' "$work/cpu.txt" > "$work/cpu_s"
  (( status == 0 )) || fail "ngspice failed in run $name, see $work/ngspice.log"
  if grep -qE '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|interrupted due to error|[Tt]imestep too small|simulation\(s\) aborted|failed!' "$work/ngspice.log"; then
    fail "run $name reported an error, see $work/ngspice.log"
  fi
  [[ -n $(awk '$1 == "end_s" { print $2 }' "$work/ngspice.log") ]] || fail "run $name stopped before its end, see $work/ngspice.log"
}

write_case() {
  local work=$1 duty=$2 trim=$3 lines=$4 width=$5
  rm -rf "$work"
  mkdir -p "$work"
  cat > "$work/case.spice" <<EOF
.include "$header"
.include "$netlist"
${fixture_lines}.include "$stdcells"
.param input_duty=$duty trim=$trim lines_on=$lines pulse_width=${width}p
.param code_first=$code_first code_count=$code_count code_periods=$code_periods short_stop=5n
EOF
  cp "$root/benches/core/core.sp" "$work/core.sp"
}

run_case() {
  local name=$1 duty=$2 trim=$3
  local first=$dir/$name/oneshot work=$dir/$name/lines
  mkdir -p "$dir/$name"

  # the one-shot's own width, lines quiet
  write_case "$first" "$duty" "$trim" 0 300
  run_deck "$first" "$name/oneshot"
  local width
  width=$(width_of "$first/out.txt" 'v(pulse)' 1.4e-9 5e-9) || fail "no one-shot pulses in case $name"
  (( $(calc "($width > 100 && $width < 600)") )) || fail "case $name: one-shot width $width ps is outside 100 to 600 ps"

  # the lines driven with that width, one window a code
  write_case "$work" "$duty" "$trim" 1 "$width"
  run_deck "$work" "$name/lines"
  local end_s
  end_s=$(awk '$1 == "end_s" { print $2 }' "$work/ngspice.log")
  (( $(calc "($end_s > $(awk '$1 == "window" { t = $6 } END { print t }' "$work/ngspice.log") - 1e-12)") )) \
    || fail "case $name ended at $end_s s, before its last window"

  local k from to out_from out_to code output duty_pct low high set_width reset_width pulse_again
  : > "$dir/$name/duty.txt"
  while read -r _ k from to out_from out_to; do
    code=$(( code_first + k ))
    output=$("$measure" duty "$work/out.txt" 'v(wclk)' --level "$level" --from "$out_from" --to "$out_to") \
      || fail "no output cycles in case $name, code $code"
    duty_pct=$(figure duty_pct "$output")
    low=$(figure duty_min_pct "$output")
    high=$(figure duty_max_pct "$output")
    period_ok "$(figure period_ps "$output")" \
      || fail "case $name, code $code: the output's mean period is $(figure period_ps "$output") ps, not the word clock's"
    set_width=$(width_of "$work/out.txt" 'v(set)' "$from" "$to") || fail "no set pulses in case $name, code $code"
    reset_width=$(width_of "$work/out.txt" 'v(rst)' "$from" "$to") || fail "no reset pulses in case $name, code $code"
    pulse_again=$(width_of "$work/out.txt" 'v(pulse)' "$from" "$to") || fail "no one-shot pulses in case $name, code $code"
    (( $(calc "($pulse_again - $width < 2 && $width - $pulse_again < 2)") )) \
      || fail "case $name, code $code: the one-shot gave $pulse_again ps against the $width ps of the first run"
    echo "$name $code $duty_pct $set_width $reset_width $low $high" >> "$dir/$name/duty.txt"
  done < <(awk '$1 == "window"' "$work/ngspice.log")
  [[ $(wc -l < "$dir/$name/duty.txt") -eq $code_count ]] || fail "case $name measured fewer than $code_count code windows"
  echo "$width" > "$dir/$name/width_ps"
}

# CORE_JOBS runs cases side by side, one ngspice thread each
started=$SECONDS
names=()
for entry in "${cases[@]}"; do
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

# columns: case, code, mean duty, set width, reset width, least and largest duty of one period
table=$dir/duty_table.txt
for name in "${names[@]}"; do
  cat "$dir/$name/duty.txt"
done > "$table"
[[ $(wc -l < "$table") -eq $(( ${#names[@]} * code_count )) ]] || fail "the table holds fewer than $(( ${#names[@]} * code_count )) rows"

# the row takes the worst single period, each code's figure its mean
awk '{ low = $2 * 6.25 - $6; high = $7 - $2 * 6.25
    if (low > worst) worst = low; if (high > worst) worst = high; if ($7 - $6 > spread) spread = $7 - $6
  } END { printf "duty_error_pts = %.3f\nduty_spread_pts = %.3f\n", worst, spread }' "$table"
for name in "${names[@]}"; do
  awk -v name="$name" '$1 == name { printf "error_%s_code%d_pts = %.3f\n", name, $2, $3 - $2 * 6.25 }' "$table"
  awk -v name="$name" '$1 == name {
      if (n++ == 0) { a = b = $4; c = d = $5 }
      if ($4 < a) a = $4; if ($4 > b) b = $4; if ($5 < c) c = $5; if ($5 > d) d = $5
    } END {
      printf "set_width_min_%s_ps = %.1f\nset_width_max_%s_ps = %.1f\n", name, a, name, b
      printf "reset_width_min_%s_ps = %.1f\nreset_width_max_%s_ps = %.1f\n", name, c, name, d
    }' "$table"
  printf 'oneshot_width_%s_ps = %.1f\n' "$name" "$(cat "$dir/$name/width_ps")"
done
cpu_total=$(cat "$dir"/*/*/cpu_s | awk '{ s += $1 } END { printf "%.1f\n", s }')
echo "cpu_s = $cpu_total"
echo "run_s = $(( SECONDS - started ))"
