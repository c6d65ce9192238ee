#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the block netlist}")
corner=${SIGNOFF_CORNER:-tt}
model=$root/build/bin/lapel_model
cells="bias_gen ref_buf pfd pump loop_filter vco vco_buf div23_cml div23 div2_tspc"
scripts="oscillator_noise power noise"
reference_frequency=125e6
target_frequency=3.2e9

# largest share by which a fitted filter value may miss the drawn element at the same corner
filter_tolerance=0.05

fail() {
  echo "model: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -x $model ]] || fail "$model is missing; build the loop model first"
for script in $scripts; do
  [[ -r $root/benches/model/$script.sh ]] || fail "benches/model/$script.sh is missing"
done
for cell in $cells; do
  grep -q -i "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
mkdir -p "$run_dir"
cd "$run_dir"
export PDK=ihp-sg13g2

# supply and temperature from the header
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
temp=$(awk 'tolower($1) == ".temp" { t = $2 } END { print t }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
[[ -n $temp ]] || fail "the header $header sets no temperature"
vlo=0.3
vmid=$(calc "$vdd / 2")
vhi=$(calc "$vdd - 0.3")
echo "corner $corner, vdd $vdd V, $temp C, control window $vlo to $vhi V"

# one ngspice run in its own folder
total_cpu=0
run_deck() {
  local name=$1
  if [[ -z ${SPICE_USERINIT_DIR:-} ]]; then
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$name/.spiceinit"
  fi
  local status=0
  TIMEFORMAT='%3U %3S %3R'
  { time (cd "$name" && ngspice -b deck.sp > ngspice.log 2>&1); } 2> "$name/cpu.txt" || status=$?
  local cpu wall
  cpu=$(awk '{ print $1 + $2 }' "$name/cpu.txt")
  wall=$(awk '{ print $3 }' "$name/cpu.txt")
  total_cpu=$(calc "$total_cpu + $cpu")
  echo "run $name: $cpu s of CPU, $wall s of wall time"
  if (( status != 0 )) || grep -q -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|simulation\(s\) aborted|failed!' "$name/ngspice.log"; then
    grep -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|aborted|failed!' "$name/ngspice.log" | head -5 >&2 || true
    fail "run $name failed (ngspice status $status), see $run_dir/$name/ngspice.log"
  fi
}

# the end of a deck: .param lines from name=value arguments, then the corner's header
# the last .param wins, so the run's own values and the corner's header go at the end
deck_end() {
  local setting
  for setting in "$@"; do
    echo ".param ${setting%%=*} = ${setting#*=}"
  done
  echo ".include $header"
  echo ".end"
}

# a run of a deck in benches/model
simulate() {
  local name=$1 template=$2
  shift 2
  [[ -r $root/benches/model/$template ]] || fail "benches/model/$template is missing"
  mkdir -p "$name"
  {
    sed -e "s|\$ROOT|$root|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e '/^\.end$/d' "$root/benches/model/$template"
    echo ".include $netlist"
    deck_end "$@"
  } > "$name/deck.sp"
  echo "run $name: $template${*:+, }$*"
  run_deck "$name"
}

meas_value() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1/ngspice.log" | tail -1)
  [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "run $1 printed no $2"
  echo "$value"
}

# a run of the oscillator bench, whose .lib and .include lines give way to the corner's
oscillator() {
  local name=$1
  shift
  mkdir -p "$name"
  {
    sed -e '/^\.lib[[:space:]]/d' -e '/^\.include[[:space:]]/d' -e '/^\.end$/d' "$root/benches/vco.sp"
    echo ".include $netlist"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck_end "$@"
  } > "$name/deck.sp"
  echo "run $name: benches/vco.sp, $*"
  run_deck "$name"
}

# oscillator: the settled run, then every band at vmid for the band search
# The settled run stops at 100 ns, where its coupled nodes are within about 0.5 mV of their
# level at 200 ns, because its end gives the presets alone here and no frequency.
oscillator oscillator mode=1 settle_stop=100n
for name in preset_vctrl_v preset_w_v w_settled_v settle_slope_ghz_v tank_cm_v settled_ghz; do
  value=$(meas_value oscillator "$name")
  printf -v "$name" '%s' "$value"
done
tank_cm=$tank_cm_v
echo "run oscillator: settled at $settled_ghz GHz, presets $preset_vctrl_v V on vctrl and $preset_w_v V on the coupled nodes"
awk -v target="$target_frequency" '
  $2 == "=" && $1 ~ /^f_b[0-9]+_mid_ghz$/ {
    split($1, part, "_"); band = substr(part[2], 2) + 0; mid[band] = $3 * 1e9; found[band] = 1
  }
  END {
    chosen = -1
    for (band = 0; band < 16; band++) {
      if (!found[band] || !(mid[band] > 0)) { print "error band " band " has no frequency at vmid"; exit 1 }
      miss = mid[band] - target; if (miss < 0) miss = -miss
      if (chosen < 0 || miss < best) { chosen = band; best = miss }
      printf "vco_b%d_mid_hz %.9g\n", band, mid[band]
    }
    printf "band %d\n", chosen
  }' oscillator/ngspice.log > bands.txt || fail "no band table from run oscillator: $(grep '^error' bands.txt | sed 's/^error //')"
band=$(awk '$1 == "band" { print $2 }' bands.txt)
echo "run oscillator: band $band is nearest $target_frequency Hz at vmid, $(awk -v b="vco_b${band}_mid_hz" '$1 == b { print $2 }' bands.txt) Hz"

# pump currents, detector overlap at lock and reference delay
simulate pump pump.sp
for name in pump_up_a pump_down_a pump_up_lo_a pump_down_lo_a pump_up_hi_a pump_down_hi_a pump_bleed_a \
    pfd_reset_s reference_delay_s; do
  value=$(meas_value pump "$name")
  printf -v "$name" '%s' "$value"
done
awk "BEGIN { exit !($pump_up_a > 0 && $pump_down_a > 0 && $pump_up_lo_a > 0 && $pump_down_lo_a > 0 \
  && $pump_up_hi_a > 0 && $pump_down_hi_a > 0) }" || fail "run pump gives a pump current that is not positive"
awk "BEGIN { exit !($pfd_reset_s > 0 && $pfd_reset_s < 2e-9) }" \
  || fail "run pump gives an overlap of $pfd_reset_s s at lock"
delay_spread=$(meas_value pump delay_spread_s)
awk "BEGIN { exit !($delay_spread < 2e-12) }" \
  || fail "run pump: the reference delay still moves by $delay_spread s between cycles"
lag=$(meas_value pump lock_lag_s)
echo "run pump: fb $lag s behind ref at lock, from the bleed and the up current"

# loop filter with the pump and the oscillator's control input on it, against the drawn elements
simulate filter filter.sp band="$band"
for name in filter_r1_ohm filter_c1_f filter_c2_f filter_r3_ohm filter_c3_f; do
  value=$(meas_value filter "$name")
  printf -v "$name" '%s' "$value"
  drawn=$(meas_value filter "drawn_${name#filter_}")
  miss=$(awk "BEGIN { printf \"%.2f\", (${!name} / $drawn - 1) * 100 }")
  echo "run filter: $name ${!name} fitted, $drawn drawn, $miss% apart"
  awk "BEGIN { exit !(${!name} > 0 && (${!name} / $drawn - 1)^2 < $filter_tolerance^2) }" \
    || fail "run filter: $name is $miss% from its drawn value"
done

# c3 with the oscillator running
# The fit above sees the varactors at the operating point. The loop sees their mean over the
# swing, so the oscillator's share of c3 is swapped for the one measured while it oscillates.
simulate control_load control_load.sp band="$band" tank_cm="$tank_cm"
running=$(meas_value control_load control_load_f)
stopped=$(meas_value filter oscillator_input_c_f)
awk "BEGIN { exit !($running > 0.5 * $stopped && $running < 1.5 * $stopped) }" \
  || fail "run control_load gives $running F on vctrl, against $stopped F with the oscillator stopped"
filter_c3_stopped_f=$filter_c3_f
filter_c3_f=$(calc "$filter_c3_f + $running - $stopped")
echo "run control_load: the oscillator's input is $running F running and $stopped F stopped, so c3 is $filter_c3_f F"

# divider delay at the chosen band
simulate divider divider.sp band="$band" tank_cm="$tank_cm"
divider_delay_s=$(meas_value divider divider_delay_s)
ratio=$(meas_value divider divider_ratio)
awk "BEGIN { exit !($ratio > 15.99 && $ratio < 16.01) }" || fail "run divider divides by $ratio, not 16"
delay_spread=$(meas_value divider delay_spread_s)
awk "BEGIN { exit !($delay_spread < 1e-12) }" \
  || fail "run divider: the delay moves by $delay_spread s between div_out edges"

# parameter file
parameters() {
  echo "# loop model parameters at corner $corner, measured by benches/model/run.sh"
  echo "corner $corner"
  echo "vdd_v $vdd"
  echo "temp_c $temp"
  echo "reference_hz $reference_frequency"
  echo "vco_vlo_v $vlo"
  echo "vco_vmid_v $vmid"
  echo "vco_vhi_v $vhi"
  grep '^vco_b' bands.txt
  for name in pump_up_a pump_down_a pump_up_lo_a pump_down_lo_a pump_up_hi_a pump_down_hi_a pump_bleed_a \
      pfd_reset_s filter_r1_ohm filter_c1_f filter_c2_f filter_r3_ohm filter_c3_f; do
    echo "$name ${!name}"
  done
  echo "# filter_c3_f with the oscillator stopped: $filter_c3_stopped_f"
  echo "divider_delay_s $divider_delay_s"
  echo "reference_delay_s $reference_delay_s"
}

# bands to fit across the control window
# The loop bench fits the band nearest its target at vmid. The model locks in the bands that the
# search chooses at its channels, which depend on every band at vmid and on the loop's keys.
parameters > search.txt
if [[ ${MODEL_LOOP_ONLY:-0} == 1 ]]; then
  [[ -n ${MODEL_LOOP_TARGET:-} ]] || fail "MODEL_LOOP_ONLY needs the loop's target in MODEL_LOOP_TARGET"
  "$model" bands search.txt --target "$MODEL_LOOP_TARGET" > fitted.txt 2> fitted.err \
    || fail "lapel_model bands failed on $run_dir/search.txt: $(cat fitted.err)"
else
  "$model" bands search.txt > fitted.txt 2> fitted.err \
    || fail "lapel_model bands failed on $run_dir/search.txt: $(cat fitted.err)"
fi
fitted=$(awk '$1 == "bands" { $1 = ""; print }' fitted.txt)
[[ -n ${fitted// /} ]] || fail "lapel_model bands named no band"
mask=0
for fit_band in $fitted; do
  [[ $fit_band =~ ^([0-9]|1[0-5])$ ]] || fail "lapel_model bands named band '$fit_band'"
  mask=$(( mask | (1 << fit_band) ))
done
echo "bands to fit:$fitted"

# oscillator at the other four control voltages, from the presets of run oscillator
oscillator oscillator_fit mode=2 band_mask="$mask" preset_vctrl="$preset_vctrl_v" preset_w="$preset_w_v" \
  w_settled="$w_settled_v" settle_slope="$settle_slope_ghz_v"
awk -v fitted="$fitted" '
  FILENAME == ARGV[1] { if ($1 ~ /^vco_b[0-9]+_mid_hz$/) { split($1, part, "_"); mid[substr(part[2], 2) + 0] = $2 }; next }
  $2 == "=" && $1 ~ /^f_b[0-9]+_(lo|hi)_ghz$/ {
    split($1, part, "_"); value[substr(part[2], 2) + 0, part[3]] = $3 * 1e9
  }
  $2 == "=" && $1 ~ /^kvco_b[0-9]+_mhz_v$/ {
    split($1, part, "_"); value[substr(part[2], 2) + 0, "gain"] = $3 * 1e6
  }
  END {
    count = split(fitted, list, " ")
    for (i = 1; i <= count; i++) {
      band = list[i]
      if (!((band, "lo") in value && (band, "hi") in value && (band, "gain") in value)) {
        print "error band " band " lacks a figure"; exit 1
      }
      if (!(value[band, "lo"] < mid[band] && mid[band] < value[band, "hi"] && value[band, "gain"] > 0)) {
        print "error band " band " does not rise with vctrl"; exit 1
      }
      printf "vco_b%d_lo_hz %.9g\nvco_b%d_hi_hz %.9g\nvco_b%d_gain_hz_v %.9g\n",
        band, value[band, "lo"], band, value[band, "hi"], band, value[band, "gain"]
    }
  }' bands.txt oscillator_fit/ngspice.log > fits.txt \
  || fail "no fits from run oscillator_fit: $(grep '^error' fits.txt | sed 's/^error //')"
grep -v '^error' fits.txt >> bands.txt
parameters > params.txt
echo "runs oscillator, oscillator_fit, pump, filter, control_load and divider: $total_cpu s of CPU"

# the loop bench needs the loop's keys alone, for the fit of its stand-in and the model's step
if [[ ${MODEL_LOOP_ONLY:-0} == 1 ]]; then
  echo "cpu_s = $total_cpu"
  exit 0
fi

# the other model scripts, each in its own folder, at the chosen band and vmid
for script in $scripts; do
  status=0
  TIMEFORMAT='%3U %3S %3R'
  { time bash "$root/benches/model/$script.sh" "$run_dir/$script" "$band" "$vmid" > "$script.txt" 2> "$script.err"; } \
    2> "$script.cpu" || status=$?
  if (( status != 0 )); then
    tail -5 "$script.err" >&2
    fail "benches/model/$script.sh failed (status $status), see $run_dir/$script.err and $run_dir/$script"
  fi
  cpu=$(awk '{ print $1 + $2 }' "$script.cpu")
  wall=$(awk '{ print $3 }' "$script.cpu")
  total_cpu=$(calc "$total_cpu + $cpu")
  echo "script $script: $cpu s of CPU, $wall s of wall time"
  [[ -s $script.txt ]] || fail "benches/model/$script.sh printed no key"
  line=$(grep -v -m 1 -E '^[a-z][a-z0-9_]* [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$script.txt") \
    && fail "benches/model/$script.sh printed a line that is not a key and a number: $line"
  echo "# from benches/model/$script.sh" >> params.txt
  cat "$script.txt" >> params.txt
done

echo "parameter file $run_dir/params.txt:"
grep -v '^#' params.txt | sed 's/^/  /'

# model
"$model" figures params.txt > figures.txt || { cat figures.txt; fail "lapel_model failed on $run_dir/params.txt"; }
cat figures.txt
echo "cpu_s = $total_cpu"
