#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the block netlist}")
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/bin/lapel_measure
model=$root/build/bin/lapel_model
cells="bias_gen ref_buf pfd pump loop_filter vco vco_buf div23_cml div23 div2_tspc"

# channel 25 + 370005/2^20, every accumulator bit active
integer=25
fraction=370005

# reference timing, in seconds
reference_frequency=125e6
reference_period=8e-9
lock_lead=0.96e-9
phase_error=1e-9
correction_offset=1e-9
settle_stop=${LOOP_SETTLE_STOP:-3e-6}
lock_window=512e-9

fail() {
  echo "loop: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -x $measure ]] || fail "$measure is missing; run make build first"
for cell in $cells; do
  grep -q -i "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
mkdir -p "$run_dir"
cd "$run_dir"
export PDK=ihp-sg13g2

# supply from the header
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
half=$(calc "$vdd / 2")
ratio=$(calc "$integer + $fraction / 1048576")
target=$(calc "$ratio * $reference_frequency")
echo "corner $corner, vdd $vdd V, channel $ratio, target $target Hz"

# modulator images and channel bits
iverilog -g2012 -s loop_modulator -o mash.vvp "$root/rtl/lapel_mash111.sv" "$root/benches/loop/feedback_count.sv" \
  || fail "iverilog could not compile the modulator"
iverilog -g2012 -s loop_feedback_count -o count.vvp "$root/rtl/lapel_mash111.sv" "$root/benches/loop/feedback_count.sv" \
  || fail "iverilog could not compile the feedback count"
{
  echo "* channel $integer + $fraction/2^20"
  echo ".model channel_high d_pullup"
  echo ".model channel_low d_pulldown"
  for bit in 4 3 2 1 0; do
    if (( (integer >> bit) & 1 )); then level=channel_high; else level=channel_low; fi
    echo "aci$bit ci$bit $level"
  done
  for bit in $(seq 19 -1 0); do
    if (( (fraction >> bit) & 1 )); then level=channel_high; else level=channel_low; fi
    echo "acf$bit cf$bit $level"
  done
} > channel.sp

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

# a run from a deck template, with .param lines from name=value arguments
# the last .param wins, so the run's own values and the corner's header go at the end
simulate() {
  local name=$1 template=$2
  shift 2
  mkdir -p "$name"
  for file in mash.vvp count.vvp channel.sp; do
    ln -sf "../$file" "$name/$file"
  done
  for file in fit.sp preset.sp snapshot.sp snapshot_nodes.sp mash_state.hex; do
    if [[ -e $file ]]; then cp --remove-destination "$file" "$name/$file"; fi
  done
  {
    sed -e "s|\$ROOT|$root|g" -e "s|\$PDK_ROOT|$PDK_ROOT|g" -e '/^\.end$/d' "$root/benches/loop/$template"
    echo ".include $netlist"
    for setting in "$@"; do
      echo ".param ${setting%%=*} = ${setting#*=}"
    done
    echo ".include $header"
    echo ".end"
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

pick() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }')
  [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "lapel_measure printed no $1"
  echo "$value"
}

# block measurements of the model bench at this corner, in their own folder
# The loop's keys alone are measured, with the fit of the band nearest the target at vdd/2.
[[ -x $model ]] || fail "$model is missing; run make build first"
echo "run model: benches/model/run.sh, the loop's keys alone"
MODEL_LOOP_ONLY=1 MODEL_LOOP_TARGET="$target" SIGNOFF_DIR="$run_dir/model" bash "$root/benches/model/run.sh" > model.log 2>&1 \
  || { tail -5 model.log >&2; fail "benches/model/run.sh failed, see $run_dir/model.log"; }
[[ -r model/params.txt ]] || fail "benches/model/run.sh wrote no model/params.txt"
model_cpu=$(awk '$1 == "cpu_s" && $2 == "=" { print $3 }' model.log | tail -1)
[[ $model_cpu =~ ^[0-9.]+$ ]] || fail "benches/model/run.sh printed no cpu_s"
total_cpu=$(calc "$total_cpu + $model_cpu")
echo "run model: $model_cpu s of CPU"

# band nearest the target at vdd/2, and its fit
# a cubic through the band's frequencies at 0.3 V, vdd/2 and vdd - 0.3 V and its gain at vdd/2,
# continued by straight lines outside that window
"$model" fit model/params.txt --target "$target" > fit.txt 2> fit.err \
  || fail "no fit from the model bench's oscillator run: $(cat fit.err)"
fitted() {
  local value
  value=$(awk -v name="$1" '$1 == name { print $2 }' fit.txt)
  [[ -n $value ]] || fail "lapel_model fit printed no $1"
  echo "$value"
}
band=$(fitted band)
tank_cm=$(meas_value model/oscillator tank_cm_v)
vlock_fit=$(fitted vlock_v)
gain_fit=$(fitted gain_hz_v)
{
  echo "* oscillator fit of band $band at corner $corner, from the model bench's oscillator run"
  echo ".param band = $band"
  echo ".param vlock = $vlock_fit"
  for name in vm f0 k1 k2 k3 vlo vhi flo slo fhi shi; do
    echo ".param fit_$name = $(fitted $name)"
  done
} > fit.sp
echo "run model: band $band is nearest the target at vdd/2; the fit puts the target at vctrl $vlock_fit V, gain $gain_fit Hz/V"

# varactor load on vctrl at the preset
simulate oscillator_load oscillator_load.sp
vctrl_load_pf=$(meas_value oscillator_load vctrl_load_pf)
awk "BEGIN { exit !($vctrl_load_pf > 0.05 && $vctrl_load_pf < 20) }" \
  || fail "run oscillator_load gives $vctrl_load_pf pF on vctrl"
echo ".param fit_cload = ${vctrl_load_pf}p" >> fit.sp
echo "run oscillator_load: $vctrl_load_pf pF on vctrl with the oscillator stopped"

# nodes of ref_buf, bias_gen, pfd, pump and loop_filter, whose state the settling run hands on
# to the transistor runs, and the nets between them
# Nodes between resistors alone hold no state and are left out, because an .ic there stops KLU.
snapshot_nodes=$(awk -v blocks="ref_buf:xref_buf,bias_gen:xbias_gen,pfd:xpfd,pump:xpump,loop_filter:xloop_filter" '
  function flush(   n, i, k, last, node, resistor) {
    if (line == "" || !inside) { line = ""; return }
    n = split(line, word, " ")
    resistor = 0
    if (word[1] ~ /^[xX]/) {
      last = n
      while (last > 1 && word[last] ~ /=/) last--
      k = last - 1
      resistor = (tolower(word[last]) ~ /^r(ppd|sil|high)/)
    } else if (word[1] ~ /^[mM]/) k = 5
    else if (word[1] ~ /^[clCL]/) k = 3
    else if (word[1] ~ /^[rR]/) { k = 3; resistor = 1 }
    else k = 0
    for (i = 2; i <= k; i++) {
      node = tolower(word[i])
      if (!(node in port) && node != "0" && !resistor && !((block, node) in seen)) {
        seen[block, node] = 1
        print instance[block] "." node
      }
    }
    line = ""
  }
  BEGIN {
    n = split(blocks, pair, ",")
    for (i = 1; i <= n; i++) { split(pair[i], part, ":"); instance[part[1]] = part[2] }
  }
  { sub(/;.*/, ""); sub(/^[ \t]+/, "") }
  /^\+/ { sub(/^\+/, " "); line = line " " $0; next }
  { flush() }
  tolower($1) == ".subckt" {
    block = tolower($2)
    inside = (block in instance)
    delete port
    for (i = 3; i <= NF && $i !~ /=/; i++) port[tolower($i)] = 1
    next
  }
  tolower($1) == ".ends" { inside = 0; next }
  /^[*.]/ || NF == 0 { next }
  { line = $0 }
  END { flush() }' "$netlist" | tr '\n' ' ')
snapshot_nodes="ref iref vmid up upb dn dnb vcp vctrl $snapshot_nodes"
node_count=$(wc -w <<< "$snapshot_nodes")
(( node_count > 20 )) || fail "found only $node_count nodes to hand on in $netlist"
{
  echo "* nodes handed on to the transistor runs"
  for node in $snapshot_nodes; do
    echo ".save v($node)"
  done
  echo ".control"
  echo "set snapshot_nodes = ( $snapshot_nodes )"
  echo ".endc"
} > snapshot_nodes.sp

# first div_out edge of the transistor loop, and its oscillator against the fit once settled,
# with the reference held low and the pump off
# The tank's coupled varactor nodes settle over about 30 ns, so the frequency is read after that.
{
  echo "* preset at corner $corner: band and tank common mode from run model"
  echo ".param band = $band"
  echo ".param tank_cm = $tank_cm"
} > preset.sp
echo ".ic v(vcp)=$vlock_fit v(vctrl)=$vlock_fit" > snapshot.sp
rm -f mash_state.hex
simulate start loop.sp tstop=45e-9 tref=1 pump_on=0
fb_loop=$(meas_value start fb_first)
start_report=$("$measure" period start/loop.data 'v(clk)' --level "$half" --from 30e-9 --to 45e-9) \
  || fail "lapel_measure period failed on run start"
frequency_start=$(calc "$(pick freq_ghz <<< "$start_report") * 1e9")
fit_start=$("$model" fit model/params.txt --band "$band" --vctrl "$vlock_fit" | pick frequency_hz) \
  || fail "lapel_model fit failed at the preset vctrl"
fit_error=$(calc "$frequency_start - $fit_start")
echo "run start: first div_out edge at $fb_loop s; from 30 to 45 ns the oscillator runs at $frequency_start Hz, the fit gives $fit_start Hz"

# settling run, with the fitted stand-in for the oscillator and dividers
simulate settle_start settle.sp tstop=20e-9 tref=2e-9 tenable=1
fb_first=$(meas_value settle_start fb_first)
fb_second=$(meas_value settle_start fb_second)
ref_delay=$(calc "$(meas_value settle_start ref_second) - 2e-9 - $reference_period")
enable=$(calc "$fb_first + 1e-9")

# reference delay that puts the second reference edge a lead ahead of the second div_out edge
# the pump is released only after the first edge pair, because the detector can start with up set
reference_delay() {
  local lead=$1 second=$2 first_enable=$3 delay
  delay=$(calc "$second - $lead - $ref_delay - $reference_period")
  awk "BEGIN { exit !($delay > 0 && $delay + $ref_delay + $reference_period > $first_enable + 1e-9) }" \
    || fail "a lead of $lead s puts the second reference edge outside the start-up window"
  echo "$delay"
}

# The settling run has the pump on from the operating point, so that its first edge pair already
# meets a settled pump and carries the step, as the model's step does. Its end state starts the
# transistor runs.
simulate settle settle.sp tstop="$settle_stop" \
  tref="$(reference_delay "$(calc "$lock_lead + $phase_error")" "$fb_second" "$enable")" tenable="$enable" \
  pump_settled=1 fb_loop="$fb_loop" offset="$correction_offset"
lock_from=$(calc "$settle_stop - $lock_window")
lock_report=$("$measure" lock settle/loop.data 'v(phase)' 'v(ref)' --osc-phase --ratio "$ratio" --level "$half" --from "$lock_from") \
  || fail "lapel_measure lock failed on run settle"
lock_error_ps=$(pick lock_error_ps <<< "$lock_report")
lock_rms_ps=$(pick lock_rms_ps <<< "$lock_report")
vctrl_settled=$(meas_value settle vctrl_mean)
lead=$(meas_value settle lead)
echo "run settle: lock error $lock_error_ps ps peak and $lock_rms_ps ps rms over the last 64 reference cycles"
echo "run settle: mean vctrl $vctrl_settled V and detector lead $lead s over the last 64 reference cycles"

# settling time
settled=""
for start in $(awk -v stop="$settle_stop" -v window="$lock_window" \
    'BEGIN { for (t = 0.25e-6; t + window < stop; t += 0.125e-6) printf "%.6g ", t }') "$lock_from"; do
  window_error=$("$measure" lock settle/loop.data 'v(phase)' 'v(ref)' --osc-phase --ratio "$ratio" --level "$half" \
    --from "$start" --to "$(calc "$start + $lock_window")" | pick lock_error_ps) || fail "lapel_measure lock failed on run settle"
  echo "run settle: window from $start s, lock error $window_error ps"
  if awk "BEGIN { exit !($window_error < 20) }"; then
    [[ -n $settled ]] || settled=$start
  else
    settled=""
  fi
done
if [[ -n $settled ]]; then
  echo "run settle: within 20 ps from $settled s on"
else
  echo "run settle: not within 20 ps over its last 64 reference cycles"
fi

# the model's response to the same step, from the same preset, against the settling run
# The run's trajectory starts at its first reference edge, the first one that the pump acts on.
step_from=$(calc "$(meas_value settle ref_first) - 1e-12")
"$model" step model/params.txt --channel "$ratio" --band "$band" --vctrl "$vlock_fit" --phase-error "$phase_error" \
  --stop "$(calc "$settle_stop - $step_from")" > model_step.txt 2> model_step.err \
  || fail "lapel_model step failed: $(cat model_step.err)"
agreement_report=$("$measure" agreement settle/loop.data 'v(phase)' 'v(ref)' --ratio "$ratio" --level "$half" \
  --from "$step_from" --model model_step.txt) || fail "lapel_measure agreement failed on run settle"
model_error_pct=$(pick model_error_pct <<< "$agreement_report")
echo "run settle against lapel_model step: largest difference $model_error_pct% of the step at $(pick worst_at_s <<< "$agreement_report") s, steps $(pick run_step_s <<< "$agreement_report") s in the run and $(pick model_step_s <<< "$agreement_report") s in the model"

# ten cycles on transistors from the settling run's end state
# Each run goes on from one of the settling run's last whole edge pairs. It starts where the
# reference stood the transistor loop's first div_out edge less that pair's lead (plus or minus the
# offset) before the pair, with ref_buf, bias_gen, pfd, pump and loop_filter as they were there and
# the pump on. No node is moved by the fit's error, so the runs start from a state that the loop
# reached.
lead_pair=$(meas_value settle snapshot_lead)
measure_from=$(calc "$fb_loop - $lead_pair - 2e-9")
measure_to=$(calc "$measure_from + 10 * $reference_period")
stop=$(calc "$fb_loop + 10 * $reference_period + 1.5e-9")
awk "BEGIN { exit !($measure_from > 0) }" || fail "the first div_out edge at $fb_loop s leaves no room for the first reference edge"
ref_worst=0
ten_cycle_run() {
  local name=$1 side=$2 phase values
  if grep -q "^snapshot $side fails" settle/ngspice.log; then
    fail "run settle gives no state for run $name: $(grep "^snapshot $side fails" settle/ngspice.log | head -1)"
  fi
  phase=$(awk -v side="$side" '$1 == "snapshot_phase" && $2 == side { print $3 }' settle/ngspice.log | tail -1)
  [[ $phase =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "run settle printed no state for run $name"
  {
    echo "* state of run settle at corner $corner, $phase s into a reference cycle"
    awk -v side="$side" '$1 == "snapshot" && $2 == side && NF == 4 { printf ".ic v(%s)=%.9g\n", $3, $4 }' settle/ngspice.log
  } > snapshot.sp
  values=$(awk -v side="$side" '$1 == "snapshot" && $2 == side && NF == 4 && $4 > -0.5 { n++ } END { print n + 0 }' settle/ngspice.log)
  (( values == node_count )) || fail "run settle gives $values of $node_count node voltages for run $name"
  simulate "$name" loop.sp tstop="$stop" tref="$(calc "-$phase")" measure_to="$measure_to"
  local edges worst
  edges=$(meas_value "$name" ref_edges)
  worst=$(meas_value "$name" ref_period_worst)
  awk "BEGIN { exit !($edges >= 11) }" || fail "run $name has $edges reference edges, too few for ten periods"
  echo "run $name: reference period within $(calc "$worst * 1e12") ps of $reference_period s over $(calc "$edges - 1") cycles from the first"
  ref_worst=$(awk -v run="$worst" -v worst="$ref_worst" 'BEGIN { print ((run > worst) ? run : worst) }')
}

# the modulator's state at the snapshots, after as many clocks as div_out rose before them
snapshot_time=$(awk '$1 == "snapshot_time" && $2 == "0" { print $3 }' settle/ngspice.log | tail -1)
[[ $snapshot_time =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "run settle printed no snapshot time"
clocks=$(awk -v level="$half" -v until="$snapshot_time" '
  NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(div_out)") column = i; next }
  $1 > until { exit }
  { if (NR > 2 && previous < level && $column >= level) clocks++; previous = $column }
  END { print clocks + 0 }' settle/loop.data)
(( clocks > 100 )) || fail "run settle has only $clocks div_out edges before its snapshot"
iverilog -g2012 -s loop_modulator_state -o state.vvp "$root/rtl/lapel_mash111.sv" "$root/benches/loop/feedback_count.sv" \
  || fail "iverilog could not compile the modulator state"
vvp -n state.vvp +integer=$integer +fraction=$fraction +clocks=$clocks > state.log 2>&1 && [[ -s mash_state.hex ]] \
  || fail "the modulator state after $clocks clocks was not written, see $run_dir/state.log"
echo "run settle: the modulator had $clocks clocks at the snapshot"

echo "runs hold, advance and retard: reference lead $lead_pair s as in the edge pair of run settle that they go on from, then plus and minus $correction_offset s"
ten_cycle_run hold 0
ten_cycle_run advance 1
ten_cycle_run retard -1

# divider counts
# circuits/mmd.sp reads p late in the interval that it sets, so the code is read at the closing edge
count_from=$(calc "$fb_loop - 20e-12")
count_errors=0
for side in hold advance retard; do
  report=$("$measure" counts "$side/loop.data" 'clk_falling' 'v(div_out)' --p 'v(p0),v(p1),v(p2),v(p3)' \
    --base 16 --latency -1 --level "$half" --from "$count_from" --cycles 10) \
    || fail "lapel_measure counts failed on run $side"
  errors=$(pick count_errors <<< "$report")
  echo "run $side: $errors count errors in $(pick cycles_checked <<< "$report") divider cycles, ratio $(pick count_min <<< "$report") to $(pick count_max <<< "$report")"
  count_errors=$(( count_errors + ${errors%.*} ))
done

# correction sign
# the three runs share the start and the modulator sequence, so the hold run's vctrl change is the
# drift of the settled state, and the others less that drift are the offset's own effect
vctrl_change() {
  "$measure" delta "$1/loop.data" 'v(vctrl)' --from "$measure_from" --to "$measure_to" --span "$reference_period" | pick delta_v
}
delta_hold=$(vctrl_change hold) || fail "lapel_measure delta failed on run hold"
delta_advance=$(vctrl_change advance) || fail "lapel_measure delta failed on run advance"
delta_retard=$(vctrl_change retard) || fail "lapel_measure delta failed on run retard"
response_advance=$(calc "$delta_advance - $delta_hold")
response_retard=$(calc "$delta_retard - $delta_hold")
echo "run hold: vctrl moved $delta_hold V over ten cycles; run advance: $delta_advance V; run retard: $delta_retard V"
if awk "BEGIN { exit !($response_advance > 0 && $response_retard < 0) }"; then correction_sign=1; else correction_sign=0; fi

# figures
echo "from run settle, transistor ref_buf, pfd, pump, bias_gen and loop_filter with the oscillator and"
echo "dividers as behavioural stand-ins fitted at corner $corner to run model:"
echo "lock_error_ps = $lock_error_ps"
echo "lock_rms_ps = $lock_rms_ps"
[[ -z $settled ]] || echo "settle_time_us = $(calc "$settled * 1e6")"
echo "vctrl_settled_v = $vctrl_settled"
echo "lead_ps = $(calc "$lead * 1e12")"
echo "from runs hold, advance and retard, every block as transistors, ten cycles each from the end state of run settle:"
echo "count_errors = $count_errors"
echo "correction_sign = $correction_sign"
echo "drift_mv = $(calc "$delta_hold * 1e3")"
echo "response_advance_mv = $(calc "$response_advance * 1e3")"
echo "response_retard_mv = $(calc "$response_retard * 1e3")"
echo "ref_period_error_ps = $(calc "$ref_worst * 1e12")"
echo "from run settle and lapel_model step with the model bench's block measurements at corner $corner:"
echo "model_error_pct = $model_error_pct"
echo "from run model, the oscillator bench at corner $corner:"
echo "band = $band"
echo "vctrl_fit_v = $vlock_fit"
echo "gain_fit_mhz_v = $(calc "$gain_fit / 1e6")"
echo "from run oscillator_load:"
echo "vctrl_load_pf = $vctrl_load_pf"
echo "from run start, every block as transistors, the oscillator against the fit at the preset vctrl:"
echo "fit_error_mhz = $(calc "$fit_error / 1e6")"
echo "over every run:"
echo "cpu_s = $total_cpu"
