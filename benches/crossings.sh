#!/usr/bin/env bash
# Block decks at the crossings of the sign-off ranges. Run from the project root, as make crossings does.
set -uo pipefail

folder=${CROSSINGS_DIR:-build/crossings}
config=$folder/crossings.toml
runs=$folder/runs
results=$folder/results.txt
parallel=${CROSSINGS_JOBS:-2}
only=${CROSSINGS_BENCHES:-}

# name, process, vdd, temp, passives
corners="slow_cold ss 1.14 -40 typ
fast_hot ff 1.14 125 typ
ss_bcs ss 1.14 125 bcs
ff_wcs ff 1.26 -40 wcs"

# bench, deck (- for a command bench), listed in signoff/lapel.toml, measures that may fail, corners
# The longest runs come first so that the parallel runs end close together. The restorer decks
# preset a time to -1 and count a measure that finds no edge as a missing edge or a bad cycle,
# so those measures may fail without voiding the run. Bench duty takes about 25 minutes of CPU a
# corner, so it runs at the two crossings that bound the restorer's delay lines.
benches="duty - yes - fast_hot,slow_cold
vco benches/vco.sp yes - all
dcc_paths benches/dcc/paths.sp no t_up,t_down,peak all
div benches/div.sp yes - all
pump benches/pump.sp yes - all
pfd benches/pfd.sp no - all
dcc_outff benches/dcc/outff.sp no t_again all
ref_buf benches/ref_buf.sp no - all
dcc_div2 benches/dcc/div2.sp no - all
div2 benches/div2.sp no - all
bias_gen benches/bias_gen.sp no - all"

# bench and corner of every run, CROSSINGS_BENCHES (names, space separated) picks benches
pairs=$(while read -r bench _ _ _ at; do
  [[ -n $only && " $only " != *" $bench "* ]] && continue
  while read -r corner _; do
    [[ $at == all || ,$at, == *,$corner,* ]] && echo "$bench $corner"
  done <<< "$corners"
done <<< "$benches")
[[ -n $pairs ]] || { echo "crossings: CROSSINGS_BENCHES names no bench of this script" >&2; exit 1; }

# stretch rows of the locked limits, whose miss is reported without failing the run
stretch=$(awk '/^\[\[/ { name = "" } $1 == "name" { name = $3 } $1 == "stretch" && $3 == "true" { gsub(/"/, "", name); print name }' \
  signoff/lapel.limits.toml | paste -sd ' ')

run_one() {
  local bench=$1 corner=$2
  local out=$runs/${bench}_$corner
  local TIMEFORMAT='%R %U %S'
  { time signoff sim "$config" "$bench" --corner "$corner" -j 1 --out "$out" > "$out.log" 2>&1; } 2> "$out.time"
  echo $? > "$out.rc"
}

if [[ ${1:-} == run ]]; then
  run_one "$2" "$3"
  exit 0
fi

# configuration
mkdir -p "$folder"
{
  echo 'include = "signoff/lapel.toml"'
  echo 'name = "crossings"'
  while read -r name process vdd temp passives; do
    echo
    echo '[[corner]]'
    echo "name = \"$name\""
    echo "process = \"$process\""
    echo "vdd = $vdd"
    echo "temp = $temp"
    if [[ $passives != typ ]]; then
      for part in res cap hbt; do
        echo "$part = \"$passives\""
      done
    fi
  done <<< "$corners"
  while read -r bench deck listed may_fail _; do
    [[ $listed == yes ]] && continue
    echo
    echo '[[bench]]'
    echo "name = \"$bench\""
    echo "deck = \"$deck\""
    [[ $may_fail != - ]] && echo "may_fail = [\"${may_fail//,/\", \"}\"]"
  done <<< "$benches"
} > "$config"
signoff validate "$config" || exit 1

# runs
rm -rf "$runs" "$results"
mkdir -p "$runs"
start=$(date +%s)
xargs -P "$parallel" -n 2 bash "$0" run <<< "$pairs"
wall=$(( $(date +%s) - start ))

# figures of one run: name = value, a repeated name as its least and greatest value, and the
# measures that found nothing
figures() {
  cat "$@" 2> /dev/null | awk '
    function seen(name) {
      if (!(name in count) && !(name in failed)) order[++names] = name
    }
    tolower($1) ~ /^\.?meas/ && /failed!/ {
      seen($3); failed[$3]++
      next
    }
    match($0, /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[^ \t]+/) {
      line = substr($0, RSTART, RLENGTH)
      split(line, part, "=")
      name = part[1]; gsub(/[ \t]/, "", name)
      value = part[2]; gsub(/[ \t]/, "", value)
      if (value == "failed") { seen(name); failed[name]++; next }
      if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) next
      seen(name)
      count[name]++
      value += 0
      if (!(name in low) || value < low[name]) low[name] = value
      if (!(name in high) || value > high[name]) high[name] = value
    }
    END {
      for (i = 1; i <= names; i++) {
        name = order[i]
        if (!(name in count)) text = "no value"
        else if (count[name] == 1) text = sprintf("%.6g", low[name])
        else text = sprintf("%.6g .. %.6g (%d values)", low[name], high[name], count[name])
        if (name in failed) text = text ", " failed[name] " failed"
        print name " = " text
      }
    }'
}

# echo lines whose first word is no figure name, such as edge counts
echoes() {
  local deck=$1 log=$2 words
  words=$(sed -n 's/^[ \t]*echo[ \t]*"\{0,1\}\([A-Za-z_][A-Za-z0-9_]*\)[ \t].*/\1/p' "$deck" | sort -u | paste -sd '|')
  [[ -n $words && -r $log ]] || return 0
  grep -E "^($words)[ \t]" "$log" | grep -Ev '^[A-Za-z_][A-Za-z0-9_]*[ \t]*=' || true
}

# the corner that signoff wrote into the deck, or into a command bench's header
corner_applied() {
  local deck=$1 process=$2 vdd=$3 temp=$4 passives=$5
  grep -q "cornerMOSlv.lib mos_$process\$" "$deck" \
    && grep -q "cornerRES.lib res_$passives\$" "$deck" \
    && grep -q "cornerCAP.lib cap_$passives\$" "$deck" \
    && grep -q "cornerHBT.lib hbt_$passives\$" "$deck" \
    && grep -qx ".temp $temp" "$deck" \
    && grep -qx ".param vdd=$vdd" "$deck"
}

# summary
failures=0
total_cpu=0
table=""
details=""
while read -r bench corner; do
  deck=$(awk -v b="$bench" '$1 == b { print $2 }' <<< "$benches")
  read -r _ process vdd temp passives < <(awk -v c="$corner" '$1 == c' <<< "$corners")
  {
    out=$runs/${bench}_$corner
    rc=$(cat "$out.rc" 2> /dev/null || echo none)
    read -r run_wall user system 2> /dev/null < "$out.time" || { run_wall=0; user=0; system=0; }
    cpu=$(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }')
    total_cpu=$(( total_cpu + cpu ))
    run_folder=$(ls -d "$out"/spec/"$bench"/*/ 2> /dev/null | head -n 1)
    run_folder=${run_folder%/}
    if [[ $deck == - ]]; then
      log=$run_folder/command.log
      header=$run_folder/header.spice
    else
      log=$run_folder/run.log
      header=$run_folder/run.sp
    fi
    found=$(figures "$log" "$run_folder/post.log")
    rows=$(grep '^row ' "$out.log" 2> /dev/null)
    missed_all=$(grep -E '^row [^,]+, missed' <<< "$rows" | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' ')
    missed=""
    stretch_missed=""
    for name in $missed_all; do
      if [[ " $stretch " == *" $name "* ]]; then
        stretch_missed+="${stretch_missed:+ }$name"
      else
        missed+="${missed:+ }$name"
      fi
    done
    unmeasured=$(grep -E '^row [^,]+, not measured' <<< "$rows" | sed 's/^row \([^,]*\),.*/\1/' | paste -sd ' ')

    if [[ $rc != 0 && $rc != 1 ]]; then
      status="failed, signoff sim exit $rc"
    elif [[ -z $run_folder || ! -r $log ]]; then
      status="failed, no run"
    elif ! grep -qv ' = no value' <<< "$found"; then
      status="failed, no figures"
    elif ! corner_applied "$header" "$process" "$vdd" "$temp" "$passives"; then
      status="failed, the deck does not hold the corner"
    elif [[ -n $unmeasured ]]; then
      status="failed, not measured: $unmeasured"
    elif [[ -n $missed ]]; then
      status="failed, missed: $missed"
    elif [[ $rc != 0 && -z $stretch_missed ]]; then
      status="failed, run fault"
    elif [[ -n $stretch_missed ]]; then
      status="rows met, stretch missed: $stretch_missed"
    elif [[ -n $rows ]]; then
      status="rows met"
    else
      status="ran, no row"
    fi
    [[ $status == failed* ]] && failures=$(( failures + 1 ))

    table+=$(printf '%-10s %-10s %6s %6s  %s' "$bench" "$corner" "$cpu" "${run_wall%.*}" "$status")$'\n'
    details+=$'\n'"$bench at $corner: $status"$'\n'
    details+="  log $out.log"$'\n'
    [[ -n $run_folder ]] && details+="  $(head -n 1 "$header" 2> /dev/null)"$'\n'
    details+=$(grep -v -e '^row ' -e '^Not a sign-off' "$out.log" 2> /dev/null | sed 's/^/  signoff: /')$'\n'
    [[ -n $rows ]] && details+=$(sed 's/^/  /' <<< "$rows")$'\n'
    [[ -n $found ]] && details+=$(sed 's/^/  figure /' <<< "$found")$'\n'
    if [[ $deck != - ]]; then
      lines=$(echoes "$deck" "$log")
      [[ -n $lines ]] && details+=$(sed 's/^/  echo /' <<< "$lines")$'\n'
    fi
  }
done <<< "$pairs"

{
  echo "make crossings, $(date -u +%Y-%m-%d), commit $(git rev-parse --short HEAD 2> /dev/null || echo unknown), $parallel runs at a time, $wall s wall, $total_cpu s cpu summed over runs"
  [[ -n $only ]] && echo "benches: $only"
  echo
  printf '%-10s %-10s %6s %6s  %s\n' bench corner cpu_s wall_s status
  printf '%s' "$table"
  printf '%s' "$details"
  echo
  echo "$failures failed runs"
} > "$results"
cat "$results"

[[ $failures -eq 0 ]]
