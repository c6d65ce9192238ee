#!/usr/bin/env bash
# Retune run of the restorer with its sequencer in Icarus, on the lock and word clock timeline
# that bench logic's retune duty case writes. Run from the project root with SIGNOFF_DIR,
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SPICE_USERINIT_DIR set, as make retune does. The argument
# names the timeline file.
set -euo pipefail

root=$(pwd)
timeline=$(realpath -m "${1:?usage: run.sh TIMELINE}")
dir=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the cell netlist}")
userinit=${SPICE_USERINIT_DIR:?SPICE_USERINIT_DIR must name the folder of .spiceinit}
step_max=${RETUNE_STEP:-10p}
input_duty=${RETUNE_INPUT_DUTY:-0.40}
measure=$root/build/bin/lapel_measure
stdcells=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
cells="dcc_buf dcc_div2 dcc_core dcc_mux2 dcc_mux4 dcc_coarse dcc_tspc dcc_count"

# shortened waits, in seconds
lead=4e-9
margin=48e-9
stopped=32e-9
seq_period=16e-9
seq_start=0.5e-9
settle=4e-9
guard=0.3e-9

fail() {
  echo "retune: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { print $1 }"
}

[[ -r $timeline ]] || fail "cannot read the timeline $timeline; make logic writes it"
[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -r $userinit/.spiceinit ]] || fail "no .spiceinit in $userinit"
[[ -x $measure ]] || fail "$measure is missing; run make build first"
for cell in $cells; do
  grep -qi "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
vdd=$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")
[[ -n $vdd ]] || fail "the header $header sets no vdd"
level=$(calc "$vdd / 2")
export PDK=ihp-sg13g2

# segments of the model's run: word period, lock to ready and codes after each lock, and the
# CHANNEL write to the fall of lock
segments=$(awk '
  $1 == "word_on" { n++; on[n] = $2; period[n] = $3; codes[n] = ""; open = 1 }
  $1 == "ready" && $3 == 1 && open && ready[n] == "" { ready[n] = $2 - on[n] }
  $1 == "duty_write" && open { codes[n] = codes[n] (codes[n] == "" ? "" : ",") $3 }
  $1 == "word_off" && n > 0 { open = 0; off = $2 }
  $1 == "lock" && $3 == 0 && off != "" && fall == "" { fall = $2 - off }
  END {
    for (i = 1; i <= n; i++) printf "%d %.6f %.4e %s %.4e\n", i - 1, period[i], ready[i], codes[i], fall
  }' "$timeline")
[[ $(wc -l <<< "$segments") -eq 3 ]] || fail "the timeline $timeline holds $(wc -l <<< "$segments") locked segments, not 3"
echo "$segments" | while read -r index period ready codes fall; do
  [[ -n $codes && $ready != "" ]] || fail "segment $index of the timeline has no ready or no codes"
done

# codes as first, stride and count, RETUNE_CODES overriding a segment (for example "1:5,8,11")
declare -a first stride count periods readies
while read -r index period ready codes fall; do
  for entry in ${RETUNE_CODES:-}; do
    [[ ${entry%%:*} == "$index" ]] && codes=${entry#*:}
  done
  read -r f s c < <(awk -F, '{ s = NF > 1 ? $2 - $1 : 1; for (i = 2; i <= NF; i++) if ($i - $(i - 1) != s) s = -1
    print $1, s, NF }' <<< "$codes")
  (( s > 0 && c <= 7 )) || fail "the codes $codes of segment $index are not evenly spaced"
  first[index]=$f stride[index]=$s count[index]=$c periods[index]=$period readies[index]=$ready
  lock_fall=$fall
done <<< "$segments"

# schedule, with each stop and restart at the middle of a low phase of the word clock
# columns: segment, word on, lock rise, word off, lock fall
schedule=$(awk -v lead="$lead" -v margin="$margin" -v stopped="$stopped" -v seq="$seq_period" -v fall="$lock_fall" \
  -v p0="${periods[0]}e-12" -v p1="${periods[1]}e-12" -v p2="${periods[2]}e-12" \
  -v r0="${readies[0]}" -v r1="${readies[1]}" -v r2="${readies[2]}" \
  -v c0="${count[0]}" -v c1="${count[1]}" -v c2="${count[2]}" '
  function low(t, p) { return p * int(t / p + 1) }
  BEGIN {
    split(p0 " " p1 " " p2, p, " "); split(r0 " " r1 " " r2, r, " "); split(c0 " " c1 " " c2, c, " ")
    t = 3e-9
    for (i = 1; i <= 3; i++) {
      on = low(t, p[i]); lock = on + lead
      off = low(lock + r[i] + margin + (c[i] + 2) * seq, p[i]); down = off + fall
      printf "%d %.6e %.6e %.6e %.6e\n", i - 1, on, lock, off, down
      t = down + stopped
    }
  }')

mkdir -p "$dir"
work=$dir/case
rm -rf "$work"
mkdir -p "$work"
cp "$userinit/.spiceinit" "$work/"
echo "$schedule" > "$work/schedule.txt"

iverilog -g2012 -s retune_top \
  -Pretune_top.First0="${first[0]}" -Pretune_top.Stride0="${stride[0]}" -Pretune_top.Count0="${count[0]}" \
  -Pretune_top.First1="${first[1]}" -Pretune_top.Stride1="${stride[1]}" -Pretune_top.Count1="${count[1]}" \
  -Pretune_top.First2="${first[2]}" -Pretune_top.Stride2="${stride[2]}" -Pretune_top.Count2="${count[2]}" \
  -o "$dir/retune.vvp" "$root/benches/retune/retune_top.sv" "$root/rtl/lapel_dcc_seq.sv" \
  || fail "iverilog could not compile the sequencer"

# gates and lock as piecewise-linear sources, 100 ps edges centred on the scheduled times
period_a=${periods[0]}e-12
period_b=${periods[1]}e-12
(( $(calc "(${periods[2]} == ${periods[0]})") )) || fail "the last segment's period differs from the first's"
stop_time=$(awk 'END { printf "%.6e\n", $4 }' <<< "$schedule")
# RETUNE_TRIAL ends the run early and prints only its CPU, to size the whole run
[[ -n ${RETUNE_TRIAL:-} ]] && stop_time=$RETUNE_TRIAL
pwl() {
  awk -v which="$1" -v v="$2" '
    function edge(t, from, to) { printf " %.6e %g %.6e %g", t - 50e-12, from, t + 50e-12, to }
    BEGIN { printf "0 0" }
    which == "a" && ($1 == 0 || $1 == 2) || which == "b" && $1 == 1 { edge($2, 0, v); edge($4, v, 0) }
    which == "lock" { edge($3, 0, v); if ($1 < 2) edge($5, v, 0) }
    END { printf "\n" }' <<< "$schedule"
}
cat > "$work/case.spice" <<EOF
.include "$header"
.include "$netlist"
.include "$root/circuits/dcc_cdl.sp"
.include "$root/circuits/dcc_restorer.sp"
.include "$stdcells"
.param input_duty=$input_duty period_a=$period_a period_b=$period_b
.param step_max=$step_max stop_time=$stop_time
vgatea gate_a 0 pwl($(pwl a 1))
vgateb gate_b 0 pwl($(pwl b 1))
vlock lock 0 pwl($(pwl lock "$vdd"))
EOF
cp "$root/benches/retune/retune.sp" "$work/retune.sp"

status=0
TIMEFORMAT='%3U %3S %3R'
{ time (cd "$work" && ngspice -b retune.sp > ngspice.log 2>&1); } 2> "$work/cpu.txt" || status=$?
cpu=$(awk '{ printf "%.1f\n", $1 + $2 }' "$work/cpu.txt")
(( status == 0 )) || fail "ngspice failed, see $work/ngspice.log"
if grep -qE '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|interrupted due to error|[Tt]imestep too small|simulation\(s\) aborted|failed!' "$work/ngspice.log"; then
  fail "ngspice reported an error, see $work/ngspice.log"
fi
ended=$(awk '$1 == "end_s" { print $2 }' "$work/ngspice.log")
[[ -n $ended ]] || fail "the run stopped before its end, see $work/ngspice.log"
(( $(calc "($(awk '$1 == "cal_fail" { print $2 }' "$work/ngspice.log") < 0.5)") )) || fail "the sequencer stopped in its fail state at $ended s"
(( $(calc "($ended > $stop_time - 1e-12)") )) || fail "the run ended at $ended s, before $stop_time s"
if [[ -n ${RETUNE_TRIAL:-} ]]; then
  echo "trial_simulated_ns = $(calc "$ended * 1e9" | xargs printf '%.1f')"
  echo "trial_cpu_s = $cpu"
  exit 0
fi

# Crossings of a column of out.txt at the level, as time and direction. Columns: time, clk_in,
# wclk, set, rst, lock, ready, det, out_en_n, cal_fail, seg1, seg0.
crossings() {
  awk -v column="$1" -v level="$2" 'NR > 1 {
      high = $column > level
      if (NR > 2 && high != was) print $1, high ? "rise" : "fall"
      was = high
    }' "$work/out.txt"
}
lock_edges=$(crossings 6 "$level")
ready_edges=$(crossings 7 0.5)
detect_edges=$(crossings 8 0.5)
enable_edges=$(crossings 9 0.5)
output_edges=$(crossings 3 "$level")

# per segment: lock rise, the next ready rise, detection between them, and the output held low
# from the fall of lock to out_en
ready_rises=$(awk '$2 == "rise"' <<< "$ready_edges" | wc -l)
(( ready_rises == 3 )) || fail "ready rose $ready_rises times, not once a lock"
: > "$dir/duty.txt"
: > "$dir/segments.txt"
while read -r index on lock off down; do
  rise=$(awk -v t="$lock" '$1 > t && $2 == "rise" { print $1; exit }' <<< "$ready_edges")
  [[ -n $rise ]] || fail "no ready in segment $index"
  (( $(calc "($rise < $off)") )) || fail "ready in segment $index came after the word clock stopped"
  detect=$(awk -v from="$lock" -v to="$rise" '$1 > from && $1 < to && $2 == "rise" { n++ } END { print n + 0 }' <<< "$detect_edges")
  enable=$(awk -v t="$lock" '$1 > t && $2 == "fall" { print $1; exit }' <<< "$enable_edges")
  [[ -n $enable ]] || fail "no out_en in segment $index"
  # output edges from the previous fall of lock, or from reset, to out_en
  previous=$(awk -v i="$index" '$1 == i - 1 { print $5 } END { if (i == 0) print 2.1e-9 }' "$work/schedule.txt")
  held=$(awk -v from="$previous" -v to="$enable" '$1 > from + 2e-9 && $1 < to { n++ } END { print n + 0 }' <<< "$output_edges")
  read -r word offset trim < <(awk -v t="$rise" 'NR > 1 && $1 > t + 1e-9 {
      printf "%d %.1f %d\n", $2*32 + $3*16 + $4*8 + $5*4 + $6*2 + $7, -8*$8 + 4*$9 + 2*$10 + $11 + 0.5, 2*$12 + $13; exit }' "$work/detect.txt")
  echo "$index $(calc "($rise - $lock) * 1e9") $detect $held $word $offset $trim" >> "$dir/segments.txt"

  edge=$(calc "$seq_start + $seq_period * int(($rise - $seq_start) / $seq_period)")
  for (( k = 0; k < count[index]; k++ )); do
    code=$(( first[index] + k * stride[index] ))
    from=$(calc "$edge + ($k + 1) * $seq_period + $settle")
    to=$(calc "$edge + ($k + 2) * $seq_period - $guard")
    (( $(calc "($to < $off)") )) || fail "the window of code $code in segment $index runs past the word clock's stop"
    output=$("$measure" duty "$work/out.txt" 'v(wclk)' --level "$level" --from "$from" --to "$to") \
      || fail "no output cycles in segment $index at code $code"
    echo "$index $code $(awk '$1 == "duty_pct" { print $3 }' <<< "$output") $(awk '$1 == "period_ps" { print $3 }' <<< "$output")" >> "$dir/duty.txt"
  done
done < "$work/schedule.txt"

# figures
names=(lock_24p96 relock_26p24 relock_24p96)
while read -r index ready detect held word offset trim; do
  name=${names[index]}
  echo "ready_ns_$name = $(printf '%.2f' "$ready")"
  echo "detections_$name = $detect"
  echo "output_edges_unlocked_$name = $held"
  echo "period_steps_$name = $word"
  echo "offset_half_steps_$name = $offset"
  echo "trim_code_$name = $trim"
done < "$dir/segments.txt"
while read -r index code duty period; do
  echo "duty_pct_${names[index]}_code$code = $duty"
done < "$dir/duty.txt"
awk '{ error = $3 - $2 * 6.25; if (error < 0) error = -error; if (error > worst) worst = error }
  END { printf "duty_error_pts = %.3f\n", worst }' "$dir/duty.txt"
awk '$1 != 0 { error = $3 - $2 * 6.25; if (error < 0) error = -error; if (error > worst) worst = error }
  END { printf "duty_error_relock_pts = %.3f\n", worst }' "$dir/duty.txt"
echo "simulated_ns = $(calc "$ended * 1e9" | xargs printf '%.1f')"
echo "cpu_s = $cpu"
