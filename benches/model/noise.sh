#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

fail() {
  echo "noise: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

(( $# == 3 )) || fail "usage: noise.sh RUN_FOLDER BAND VCTRL"
run_dir=$(realpath -m "$1")
band=$2
vctrl=$3
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the block netlist}")
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER must name the corner}
: "${PDK_ROOT:?PDK_ROOT must be set}"
cells="bias_gen ref_buf pfd pump"

[[ $band =~ ^[0-9]+$ ]] && (( band <= 15 )) || fail "BAND must be 0 to 15, not $band"
[[ $vctrl =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "VCTRL must be a voltage, not $vctrl"
[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
for cell in $cells; do
  grep -q -i "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
mkdir -p "$run_dir"
cd "$run_dir"
log=$run_dir/noise.log
: > "$log"
export PDK=ihp-sg13g2

vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
echo "corner $corner, vdd $vdd V, band $band, vctrl $vctrl V" >> "$log"

# one ngspice run in its own folder
total_cpu=0
run_deck() {
  local name=$1
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$name/.spiceinit"
  local status=0
  TIMEFORMAT='%3U %3S %3R'
  { time (cd "$name" && ngspice -b deck.sp > ngspice.log 2>&1); } 2> "$name/cpu.txt" || status=$?
  local cpu
  cpu=$(awk '{ print $1 + $2 }' "$name/cpu.txt")
  total_cpu=$(calc "$total_cpu + $cpu")
  echo "run $name: $cpu s of CPU" >> "$log"
  if (( status != 0 )) || grep -q -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|simulation\(s\) aborted|failed!' "$name/ngspice.log"; then
    grep -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|aborted|failed!' "$name/ngspice.log" | head -5 >&2 || true
    fail "run $name failed (ngspice status $status), see $run_dir/$name/ngspice.log"
  fi
}

# a run from a deck template, with .param lines from name=value arguments
# the corner's header goes last, so that its supply wins
simulate() {
  local name=$1 template=$2
  shift 2
  mkdir -p "$name"
  {
    sed -e "s|\$ROOT|$root|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e '/^\.end$/d' "$root/benches/model/$template"
    echo ".include $netlist"
    for setting in "$@"; do
      echo ".param ${setting%%=*} = ${setting#*=}"
    done
    echo ".include $header"
    echo ".end"
  } > "$name/deck.sp"
  echo "run $name: $template${*:+, }$*" >> "$log"
  run_deck "$name"
}

meas_value() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1/ngspice.log" | tail -1)
  [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "run $1 printed no $2"
  echo "$value"
}

within() {
  awk "BEGIN { exit !($1 >= $2 && $1 <= $3) }"
}

declare -A noise

# pump output current with up and dn both on, then both off, vcp held at vdd/2
simulate pump noise_pump.sp
within "$(meas_value pump frequencies_hz)" 9999 10001 || fail "run pump: the noise sweep does not start at 10 kHz"
on_current=$(meas_value pump current_on1_ua)
off_current=$(meas_value pump current_on0_ua)
within "$off_current" -30 -3 && within "$(calc "$on_current - $off_current")" -10 10 \
  || fail "run pump: vcp takes $on_current uA with both switches on and $off_current uA with both off"
echo "run pump: $on_current uA into vcp with both on, $off_current uA with both off" >> "$log"
noise[pump_on]=$(meas_value pump noise_on1_a2_hz)
noise[pump_on_10k]=$(meas_value pump noise_on1_10k_a2_hz)
noise[pump_off]=$(meas_value pump noise_on0_a2_hz)
noise[pump_off_10k]=$(meas_value pump noise_on0_10k_a2_hz)

# reference edge: input-referred white floor over the input edge's slope squared
simulate reference noise_reference.sp
held_level=$(meas_value reference held_level_v)
within "$(calc "$held_level - $vdd / 2")" -0.001 0.001 || fail "run reference: ref was held at $held_level V"
input_slope=$(meas_value reference input_slope_v_s)
output_slope=$(meas_value reference slope_v_s)
floor=$(meas_value reference input_floor_v2_hz)
within "$input_slope" 1e9 1e12 && within "$output_slope" 1e9 1e12 \
  || fail "run reference: edge slopes of $input_slope V/s at the input and $output_slope V/s at ref"
echo "run reference: input-referred floor $floor V^2/Hz, input slope $input_slope V/s, ref slope $output_slope V/s" >> "$log"
noise[reference]=$(calc "$floor / ($input_slope * $input_slope)")

echo "total CPU $total_cpu s" >> "$log"
for key in pump_on pump_on_10k pump_off pump_off_10k; do
  echo "noise_${key}_a2_hz $(calc "${noise[$key]}")"
done
echo "noise_reference_s2_hz $(calc "${noise[reference]}")"
