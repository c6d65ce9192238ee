#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

fail() {
  echo "oscillator_noise: $*" >&2
  exit 1
}

(( $# == 3 )) || fail "usage: oscillator_noise.sh RUN_FOLDER BAND VCTRL"
run_dir=$(realpath -m "$1")
band=$2
vcontrol=$3
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the block netlist}")
corner=${SIGNOFF_CORNER:-tt}

# kicks
# each full kick is a golden-ratio fraction of a cycle later in phase than the one before, so
# that the phases spread over the cycle even though the frequency drifts during the run. 2% of
# the peak charge moves the crossings by up to 0.8 ps, against about 3 fs of numerical spread
kick_count=24
half_count=3
kick_spacing=12
kick_fraction=0.02
settle_stop=16e-9

# crossing fit around a kick, in cycles from the last crossing before it
fit_before=6
fit_after_first=5

[[ $band =~ ^([0-9]|1[0-5])$ ]] || fail "band $band is not 0 to 15"
[[ $vcontrol =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "vctrl $vcontrol is not a number"
[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
for cell in bias_gen loop_filter vco vco_buf div23_cml div2_tspc; do
  grep -q -i "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
mkdir -p "$run_dir"
cd "$run_dir"
export PDK=ihp-sg13g2
exec 3> oscillator_noise.log
log() {
  echo "$*" >&3
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

is_number() {
  [[ $1 =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]
}

vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
is_number "$vdd" || fail "the header $header sets no vdd"
log "corner $corner, vdd $vdd V, band $band, vcp $vcontrol V"

# differential coil, the sum of the vco cell's inductors
coil=$(awk '
  function si(text,   value, suffix) {
    value = text + 0; suffix = tolower(text); sub(/^[-+0-9.eE]+/, "", suffix)
    if (suffix ~ /^meg/) return value * 1e6
    if (suffix ~ /^k/) return value * 1e3
    if (suffix ~ /^m/) return value * 1e-3
    if (suffix ~ /^u/) return value * 1e-6
    if (suffix ~ /^n/) return value * 1e-9
    if (suffix ~ /^p/) return value * 1e-12
    if (suffix ~ /^f/) return value * 1e-15
    return value
  }
  tolower($1) == ".subckt" && tolower($2) == "vco" { inside = 1; next }
  inside && tolower($1) ~ /^\.ends/ { inside = 0 }
  inside && tolower($1) ~ /^l/ { total += si($4); count++ }
  END { if (count > 0) printf "%.6g", total }' "$netlist")
is_number "$coil" || fail "the vco cell in $netlist holds no inductor"
log "coil: $coil H in the vco cell"

# one ngspice run in its own folder, from a template with .param lines from name=value arguments
# the header goes last, so that its supply wins
total_cpu=0
simulate() {
  local name=$1 template=$2
  shift 2
  mkdir -p "$name"
  if [[ -z ${SPICE_USERINIT_DIR:-} ]]; then
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$name/.spiceinit"
  fi
  {
    sed -e '/^\.end$/d' "$root/benches/model/$template"
    echo ".include $netlist"
    for setting in "$@"; do
      echo ".param ${setting%%=*} = ${setting#*=}"
    done
    echo ".include $header"
    echo ".end"
  } > "$name/deck.sp"
  log "run $name: $template${*:+, }$*"
  local status=0
  TIMEFORMAT='%3U %3S %3R'
  { time (cd "$name" && ngspice -b deck.sp > ngspice.log 2>&1); } 2> "$name/cpu.txt" || status=$?
  local cpu
  cpu=$(awk '{ print $1 + $2 }' "$name/cpu.txt")
  total_cpu=$(calc "$total_cpu + $cpu")
  log "run $name: $cpu s of CPU"
  if (( status != 0 )) || grep -q -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|simulation\(s\) aborted|failed!' "$name/ngspice.log"; then
    grep -E '^(Error|ERROR)|[Ee]rror:|Timestep too small|aborted|failed!' "$name/ngspice.log" | head -5 >&2 || true
    fail "run $name failed (ngspice status $status), see $run_dir/$name/ngspice.log"
  fi
}

# rising zero crossings of outp - outn, one time a line
crossings() {
  awk 'NR > 1 {
    t = $1; d = $2 - $3
    if (NR > 2 && last < 0 && d >= 0) printf "%.15g\n", previous + (t - previous) * (-last) / (d - last)
    previous = t; last = d
  }' "$1"
}

# free run
# the last whole cycle gives the period, the amplitude at outp and the 16 bias points
mkdir -p free
echo "ikick 0 outp dc 0" > free/kicks.sp
simulate free oscillator_noise_kick.sp band="$band" vcontrol="$vcontrol" tstop="$settle_stop" \
  record_start="$(calc "$settle_stop - 4e-9")"
[[ -s free/tank.data ]] || fail "run free wrote no waveform"
crossings free/tank.data > free/crossings.txt
(( $(wc -l < free/crossings.txt) >= 10 )) || fail "run free is not oscillating: $(wc -l < free/crossings.txt) crossings in its last 4 ns"
awk -v coil="$coil" '
  FILENAME == ARGV[1] { cross[++n] = $1; next }
  FNR == 1 { for (i = 1; i <= NF; i++) column[i] = $i; columns = NF; next }
  {
    t = $1
    if (t >= cross[n - 3] && t <= cross[n]) {
      if (!seen || $2 > high) high = $2
      if (!seen || $2 < low) low = $2
      seen = 1
    }
    if (t >= cross[n - 1] - 20e-12 && t <= cross[n] + 20e-12) { m++; time[m] = t; for (i = 2; i <= columns; i++) value[m, i] = $i }
  }
  END {
    period = (cross[n] - cross[n - 3]) / 3
    amplitude = (high - low) / 2
    omega = 2 * 3.14159265358979 / period
    capacitance = 2 / (omega * omega * coil)
    printf "period %.12g\nfrequency %.12g\namplitude %.12g\ncapacitance %.12g\nqmax %.12g\nlast_crossing %.12g\n",
      period, 1 / period, amplitude, capacitance, capacitance * amplitude, cross[n]
    split("outp outn vctrl ctap wp wn sw0p sw0n sw1p sw1n sw2p sw2n sw3p sw3n cg_p cg_n ci di", name, " ")
    for (k = 1; k <= 16; k++) {
      target = cross[n - 1] + (k - 1) / 16 * period
      for (j = 1; j < m && time[j + 1] < target; j++) ;
      share = (target - time[j]) / (time[j + 1] - time[j])
      printf "point %d phase %.6f", k, (k - 1) / 16
      for (i = 2; i <= 19; i++) printf " %s %.9g", name[i - 1], value[j, i] + share * (value[j + 1, i] - value[j, i])
      printf "\n"
    }
  }' free/crossings.txt free/tank.data > free/cycle.txt
period=$(awk '$1 == "period" { print $2 }' free/cycle.txt)
frequency=$(awk '$1 == "frequency" { print $2 }' free/cycle.txt)
amplitude=$(awk '$1 == "amplitude" { print $2 }' free/cycle.txt)
capacitance=$(awk '$1 == "capacitance" { print $2 }' free/cycle.txt)
qmax=$(awk '$1 == "qmax" { print $2 }' free/cycle.txt)
last_crossing=$(awk '$1 == "last_crossing" { print $2 }' free/cycle.txt)
for value in "$period" "$amplitude" "$capacitance" "$qmax" "$last_crossing"; do
  is_number "$value" || fail "run free gave no period, amplitude or crossing"
done
awk "BEGIN { exit !($frequency > 1e9 && $frequency < 6e9 && $amplitude > 0.05) }" \
  || fail "run free oscillates at $frequency Hz with $amplitude V at outp"
log "run free: $frequency Hz, $amplitude V peak at outp, node capacitance $capacitance F from the coil and the frequency"

# pushing check, logged beside isf_dc
# a steady current into outp gives the quasi-static sensitivity, which also counts the states that
# settle more slowly than the kick fit's window
push_current=100e-6
mkdir -p push
echo "ikick 0 outp dc $push_current" > push/kicks.sp
simulate push oscillator_noise_kick.sp band="$band" vcontrol="$vcontrol" tstop="$settle_stop" \
  record_start="$(calc "$settle_stop - 4e-9")"
[[ -s push/tank.data ]] || fail "run push wrote no waveform"
crossings push/tank.data > push/crossings.txt
(( $(wc -l < push/crossings.txt) >= 10 )) || fail "run push is not oscillating"
pushed=$(awk -v qmax="$qmax" -v current="$push_current" '
  FNR == 1 { file++ }
  { cross[file, FNR] = $1; rows[file] = FNR }
  END {
    for (j = 1; j <= 2; j++) f[j] = 8 / (cross[j, rows[j]] - cross[j, rows[j] - 8])
    printf "%.6g %.6g", f[2] - f[1], qmax * 2 * 3.14159265358979 * (f[2] - f[1]) / current
  }' free/crossings.txt push/crossings.txt)
log "run push: $push_current A into outp moves the frequency by ${pushed% *} Hz, a quasi-static isf_dc of ${pushed#* }"

# kick run
# 10 ps triangles in a behavioural source, with their corners on the free run's 5 ps time grid,
# which the kick run shares. A pwl source restarts the step small at each breakpoint and so moves
# the grid, and that put up to 20 fs of false phase step into every kick
grid=$(awk 'NR > 1 { previous = last; last = $1 } END { printf "%.15g", previous }' free/tank.data)
charge=$(calc "$kick_fraction * $qmax")
current=$(calc "$charge / 5e-12")
mkdir -p kick
awk -v first="$last_crossing" -v period="$period" -v count="$kick_count" -v halves="$half_count" \
  -v spacing="$kick_spacing" -v current="$current" -v grid="$grid" '
  BEGIN {
    step = 5e-12
    print "bkick 0 outp i = 0"
    slot = 0
    for (j = 0; j < count; j++) {
      aim = 0.1 + j * 0.381966
      aim -= int(aim)
      kick(slot++, aim, current, "full")
      if (j < halves) kick(slot++, aim, current / 2, "half")
    }
  }
  function kick(slot, aim, level, size,   peak) {
    peak = first + (slot * spacing + 1 + aim) * period
    peak = grid + int((peak - grid) / step + 0.5) * step
    printf "+ + %.6e * max(0, 1 - abs(time - %.15e) / %g)\n", level, peak, step
    printf "%.15g %.9f %s\n", peak, aim, size > "kick/kick_times.txt"
  }' > kick/kicks.sp
kick_stop=$(calc "$last_crossing + (($kick_count + $half_count) * $kick_spacing + 4) * $period")
simulate kick oscillator_noise_kick.sp band="$band" vcontrol="$vcontrol" tstop="$kick_stop" \
  record_start="$(calc "$last_crossing - 2e-9")"
[[ -s kick/tank.data ]] || fail "run kick wrote no waveform"
crossings kick/tank.data > kick/crossings.txt

# phase step of each kick
# a quadratic in the cycle count takes the frequency drift, and the cycles before fit_after_first
# are left out while the amplitude settles
awk -v before="$fit_before" -v after_first="$fit_after_first" -v spacing="$kick_spacing" \
  -v qmax="$qmax" -v charge="$charge" '
  function solve(   i, j, k, p, f, s) {
    for (i = 1; i <= 4; i++) {
      p = i
      for (j = i + 1; j <= 4; j++) if ((a[j, i] < 0 ? -a[j, i] : a[j, i]) > (a[p, i] < 0 ? -a[p, i] : a[p, i])) p = j
      for (k = 1; k <= 5; k++) { s = a[i, k]; a[i, k] = a[p, k]; a[p, k] = s }
      for (j = i + 1; j <= 4; j++) { f = a[j, i] / a[i, i]; for (k = i; k <= 5; k++) a[j, k] -= f * a[i, k] }
    }
    for (i = 4; i >= 1; i--) { s = a[i, 5]; for (k = i + 1; k <= 4; k++) s -= a[i, k] * x[k]; x[i] = s / a[i, i] }
  }
  FILENAME == ARGV[1] { cross[++n] = $1; next }
  { centre[++kicks] = $1; size[kicks] = $3 }
  END {
    for (j = 1; j <= kicks; j++) {
      for (c = n; c >= 1 && cross[c] >= centre[j] - 5e-12; c--) ;
      stop = (j < kicks) ? centre[j + 1] - 5e-12 : cross[n] + 1
      after = 0
      for (m = after_first; m <= spacing && c + m <= n && cross[c + m] < stop; m++) after++
      if (c - before < 1 || after < 4) { print "error kick at " centre[j] " s lacks crossings"; exit 1 }
      for (i = 1; i <= 4; i++) for (k = 1; k <= 5; k++) a[i, k] = 0
      for (m = -before; m < after_first + after; m++) {
        if (m > 0 && m < after_first) continue
        basis[1] = 1; basis[2] = m; basis[3] = m * m; basis[4] = (m > 0)
        for (i = 1; i <= 4; i++) { for (k = 1; k <= 4; k++) a[i, k] += basis[i] * basis[k]; a[i, 5] += basis[i] * cross[c + m] }
      }
      solve()
      period = x[2]
      phase = (centre[j] - cross[c]) / period
      phase -= int(phase)
      shift = -2 * 3.14159265358979 * x[4] / period
      printf "%s %.9f %.9g %.9g %.9g\n", size[j], phase, shift, shift * qmax / (size[j] == "full" ? charge : charge / 2), period
    }
  }' kick/crossings.txt kick/kick_times.txt > kick/isf.txt \
  || fail "no phase steps from run kick: $(grep '^error' kick/isf.txt | sed 's/^error //')"
cut_steps=$(awk 'NR > 2 && $1 - previous < 4.99e-12 { cut++ } NR > 1 { previous = $1 } END { print cut + 0 }' kick/tank.data)
log "run kick: $cut_steps steps under 5 ps"
log "run kick: phase, phase step (rad) and isf of each kick"
awk '{ printf "  %s kick at phase %.4f: %.4g rad, isf %.4f\n", $1, $2, $3, $4 }' kick/isf.txt >&3

# isf rms and dc, trapezoid rule round the cycle
awk '$1 == "full"' kick/isf.txt | sort -g -k2 > kick/isf_sorted.txt
awk '
  { phase[++n] = $2; isf[n] = $4 }
  END {
    for (i = 1; i <= n; i++) {
      j = (i % n) + 1
      width = phase[j] - phase[i]; if (j == 1) width += 1
      if (width > gap) gap = width
      mean += width * (isf[i] + isf[j]) / 2
      square += width * (isf[i] ^ 2 + isf[i] * isf[j] + isf[j] ^ 2) / 3
    }
    printf "dc %.9g\nrms %.9g\ngap %.6g\n", mean, sqrt(square), gap
  }' kick/isf_sorted.txt > kick/isf_summary.txt
isf_dc=$(awk '$1 == "dc" { print $2 }' kick/isf_summary.txt)
isf_rms=$(awk '$1 == "rms" { print $2 }' kick/isf_summary.txt)
gap=$(awk '$1 == "gap" { print $2 }' kick/isf_summary.txt)
is_number "$isf_rms" || fail "no isf rms from run kick"
awk "BEGIN { exit !($gap < 3.0 / $kick_count) }" || fail "the kicks leave $gap of a cycle unsampled"
log "run kick: isf rms $isf_rms, dc $isf_dc, widest gap between kick phases $gap of a cycle"

# linearity
# each of the first full kicks is followed by a half kick aimed at the same phase, early in the run
# while the frequency has drifted least. The full kick's isf is moved to the half kick's measured
# phase along the slope of the full kicks' isf about it, and the pair that needs the least of that
# correction is judged
awk '
  function wrap(x) { return x - int(x) + (x < 0 ? 1 : 0) }
  FILENAME == ARGV[1] { phase[++n] = $2; isf[n] = $4; next }
  $1 == "full" { twin_phase = $2; twin = $4; next }
  {
    below = 2; above = 2
    for (i = 1; i <= n; i++) {
      back = wrap($2 - 0.01 - phase[i]); ahead = wrap(phase[i] - $2 - 0.01)
      if (back < below) { below = back; low = i }
      if (ahead < above) { above = ahead; high = i }
    }
    slope = (isf[high] - isf[low]) / (below + above + 0.02)
    moved = slope * (wrap($2 - twin_phase + 0.5) - 0.5)
    full = twin + moved
    if (full == 0) next
    change = moved / full
    if (change < 0) change = -change
    if (!judged || change < best) { judged = 1; best = change; ratio = 0.5 * $4 / full }
  }
  END { if (judged) printf "%.6g", ratio }' kick/isf_sorted.txt kick/isf.txt > kick/linearity.txt
linearity=$(cat kick/linearity.txt)
is_number "$linearity" || fail "run kick gave no linearity check"
log "run kick: the half kick moves the phase by $linearity of a full kick at its phase"
awk "BEGIN { exit !($linearity > 0.45 && $linearity < 0.55) }" \
  || fail "a half kick moved the phase by $linearity of a full kick, not 0.5 within 10%"

# noise runs
mkdir -p noise
awk '$1 == "point" { for (i = 5; i <= NF; i += 2) if ($i != "ctap") printf ".csparam %s_%d = %s\n", $i, $2, $(i + 1) }' \
  free/cycle.txt > noise/bias_points.sp
simulate noise oscillator_noise_bias.sp band="$band" vcontrol="$vcontrol" frequency="$frequency"

# noise at each point
# white noise is read at the oscillation frequency, where the coil's loss reaches the tank as its
# parallel equivalent. At 10 MHz the held nodes short the coil's halves, and its noise reads about
# 50 times too high. The difference of the two currents gives their correlation, which the tail
# sets through the centre tap
for k in $(seq 1 16); do
  for part in low tank; do
    for side in p n d; do
      [[ -s noise/${part}_${k}_$side.data ]] || fail "run noise wrote no $part spectrum $side for point $k"
    done
  done
  phase=$(awk -v k="$k" '$1 == "point" && $2 == k { print $4 }' free/cycle.txt)
  awk -v k="$k" -v phase="$phase" '
    FNR == 1 { file++; next }
    file <= 3 { f[file, FNR] = $1; s[file, FNR] = $2 * $2; rows[file] = FNR; next }
    { tank[file - 3] = $2 * $2 }
    END {
      for (j = 1; j <= 3; j++) {
        white[j] = 0
        for (i = 2; i <= rows[j]; i++) if (!white[j] || (f[j, i] - 1e7) ^ 2 < (here - 1e7) ^ 2) { white[j] = s[j, i]; here = f[j, i] }
        flicker[j] = 0; count = 0
        for (i = 2; i <= rows[j]; i++) if (f[j, i] <= 1.0001e5) { flicker[j] += (s[j, i] - white[j]) * f[j, i]; count++ }
        flicker[j] /= count
      }
      printf "%d %.6f %.6g %.6g %.6g %.6g %.6g %.6g %.6g\n", k, phase, tank[1], tank[2], (tank[1] + tank[2] - tank[3]) / 2,
        flicker[1], flicker[2], (flicker[1] + flicker[2] - flicker[3]) / 2, white[1]
    }' noise/low_${k}_p.data noise/low_${k}_n.data noise/low_${k}_d.data \
       noise/tank_${k}_p.data noise/tank_${k}_n.data noise/tank_${k}_d.data
done > noise/points.txt
(( $(wc -l < noise/points.txt) == 16 )) || fail "run noise gave $(wc -l < noise/points.txt) of 16 points"
log "run noise: point, phase, outp, outn and their cross density at the oscillation frequency (A^2/Hz),"
log "the same as 1/f coefficients (A^2), and outp at 10 MHz (A^2/Hz)"
sed 's/^/  /' noise/points.txt >&3

# cyclostationary weighting
# outn's isf is outp's half a cycle on. The white density is the one that gives, through the
# model's two uncorrelated nodes, the cycle's mean of the phase-noise weight of both currents and
# their cross density. The 1/f coefficient is averaged without the isf, since the model applies
# isf_dc to it
awk -v rms="$isf_rms" '
  function isf_at(p,   i, low, high, pl, ph) {
    p -= int(p)
    for (i = 1; i <= n; i++) if (phase[i] > p) break
    low = (i == 1) ? n : i - 1; high = (i > n) ? 1 : i
    pl = phase[low]; ph = phase[high]
    if (pl > p) pl -= 1
    if (ph < p) ph += 1
    return isf[low] + (isf[high] - isf[low]) * (p - pl) / (ph - pl)
  }
  FILENAME == ARGV[1] { phase[++n] = $2; isf[n] = $4; next }
  {
    gp = isf_at($2); gn = isf_at($2 + 0.5)
    white += (gp * gp * $3 + gn * gn * $4) / 2 + gp * gn * $5
    outp += gp * gp * $3; low += gp * gp * $9
    flicker += ($6 + $7) / 2 + $8; outp_flicker += $6
    points++
  }
  END {
    white /= points * rms ^ 2; flicker /= points
    printf "noise %.6g\ncorner %.6g\nflicker_coefficient %.6g\n", white, flicker / white, flicker
    printf "outp_alone %.6g\noutp_alone_10mhz %.6g\noutp_alone_flicker %.6g\n", outp / (points * rms ^ 2), low / (points * rms ^ 2), outp_flicker / points
  }' kick/isf_sorted.txt noise/points.txt > noise/summary.txt
noise_density=$(awk '$1 == "noise" { print $2 }' noise/summary.txt)
corner_frequency=$(awk '$1 == "corner" { print $2 }' noise/summary.txt)
is_number "$noise_density" || fail "no noise density from run noise"
is_number "$corner_frequency" || fail "no flicker corner from run noise"
awk "BEGIN { exit !($noise_density > 0 && $corner_frequency > 0) }" \
  || fail "run noise gives $noise_density A^2/Hz with a corner at $corner_frequency Hz"
log "run noise: $(tr '\n' ' ' < noise/summary.txt)"
log "total: $total_cpu s of CPU"

# isf_dc, the larger of the kick fit's and the pushing run's
# The two differ by a factor of a few, because the kick fit's window misses states that settle
# slowly, so the larger one is kept rather than understate the 1/f^3 region.
isf_dc_kept=$(awk -v kick="$isf_dc" -v push="${pushed#* }" \
  'BEGIN { a = kick < 0 ? -kick : kick; b = push < 0 ? -push : push; printf "%.9g", (b > a) ? push : kick }')
log "isf_dc kept: $isf_dc_kept (kick $isf_dc, pushing ${pushed#* })"

echo "vco_isf_rms $isf_rms"
echo "vco_isf_dc $isf_dc_kept"
echo "vco_noise_a2_hz $noise_density"
echo "vco_flicker_corner_hz $corner_frequency"
echo "vco_qmax_c $qmax"
