#!/usr/bin/env bash
# usage: plot.sh PARAMS_TT VCO_TT VCO_SLOW VCO_FAST
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: $0 PARAMS_TT VCO_TT VCO_SLOW VCO_FAST" >&2
    exit 2
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
model=${LAPEL_MODEL:-$root/build/bin/lapel_model}
[ -r "$1" ] || { echo "$0: cannot read $1" >&2; exit 2; }
for folder in "$2" "$3" "$4"; do
    for file in run.log run.sp; do
        [ -r "$folder/$file" ] || { echo "$0: cannot read $folder/$file" >&2; exit 2; }
    done
done
[ -x "$model" ] || { echo "$0: no lapel_model at $model" >&2; exit 2; }
command -v gnuplot > /dev/null || { echo "$0: gnuplot is not installed" >&2; exit 2; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

key() {
    awk -v name="$2" '$1 == name { print $2; found = 1 } END { exit !found }' "$1" \
        || { echo "$0: no key $2 in $1" >&2; exit 2; }
}

corner_tt=$(key "$1" corner)

terminal='set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2
set encoding utf8'

# tuning curves as bench vco measured them, each band at 0.3 V, vdd/2 and vdd - 0.3 V
# The deck's last vdd line is the corner's.
tuning() {
    local folder=$1 data=$2 vdd
    vdd=$(awk -F= 'tolower($1) == ".param vdd" { v = $2 } END { print v }' "$folder/run.sp")
    [ -n "$vdd" ] || { echo "$0: $folder/run.sp sets no vdd" >&2; exit 2; }
    awk -v vdd="$vdd" '
        $2 == "=" && $1 ~ /^f_b[0-9]+_(lo|mid|hi)_ghz$/ {
            split($1, part, "_"); band = substr(part[2], 2) + 0; f[band, part[3]] = $3; n[band]++
        }
        END {
            for (band = 0; band < 16; band++) {
                if (n[band] < 3) { print "band " band " lacks a frequency" > "/dev/stderr"; exit 1 }
                printf "%.4f %s\n%.4f %s\n%.4f %s\n\n\n", 0.3, f[band, "lo"], vdd / 2, f[band, "mid"], vdd - 0.3, f[band, "hi"]
            }
        }' "$folder/run.log" > "$data" || { echo "$0: bench vco in $folder printed too few frequencies" >&2; exit 1; }
}

tuning "$2" "$work/tuning_tt.txt"
tuning "$3" "$work/tuning_slow.txt"
tuning "$4" "$work/tuning_fast.txt"
name_tt=$(basename "$2")
name_slow=$(basename "$3")
name_fast=$(basename "$4")

gnuplot <<EOF
$terminal
set output "$here/tuning_curves.png"
set title "Tuning curves of bands 0 to 15, bench vco, $name_tt, $name_slow and $name_fast"
set xlabel "vctrl (V)"
set ylabel "frequency (GHz)"
set grid
set key bottom right box opaque
set offsets 0, 0, 0, 0.25
set object 1 rect from graph 0, first 3.12 to graph 1, first 3.28 fillcolor rgb "#d8e8d8" fillstyle solid noborder behind
plot NaN with boxes fillcolor rgb "#d8e8d8" fillstyle solid noborder title "3.12 to 3.28 GHz", \
     "$work/tuning_tt.txt" using 1:2 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#202020" title "$name_tt", \
     "$work/tuning_slow.txt" using 1:2 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#1f5fbf" title "$name_slow", \
     "$work/tuning_fast.txt" using 1:2 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#c03020" title "$name_fast"
EOF

# lock transient at 25.6, marks at the loop release and the first lock
"$model" transient "$1" --channel 25.6 --stop 30e-6 > "$work/transient.txt"
marks=$(awk 'NR > 1 {
        if (NR == 2 || $3 != band) { held = $2; release = "" }
        if (release == "" && ($2 - held > 1e-6 || held - $2 > 1e-6)) release = $1
        if ($4 == 1 && lock == "") lock = $1
        band = $3
    }
    END { if (lock == "" || release == "") exit 1; printf "%.4f %.4f\n", release * 1e6, lock * 1e6 }' \
    "$work/transient.txt") || { echo "$0: the transient at tt shows no release or no lock" >&2; exit 1; }
read -r release lock <<< "$marks"

gnuplot <<EOF
$terminal
set output "$here/lock_transient.png"
set multiplot
set title "Lock transient at N = 25.6, model from bench model parameters, $corner_tt"
set xlabel "time from the release of reset (µs)"
set ylabel "vctrl (V)"
set y2label "band"
set ytics nomirror
set y2tics 0, 2, 15
set y2range [-16:15.5]
set yrange [0:1.0]
set xrange [0:*]
set grid
set key top right box opaque
set arrow 1 from $release, graph 0 to $release, graph 1 nohead dashtype 2 linecolor rgb "#606060"
set arrow 2 from $lock, graph 0.47 to $lock, graph 1 nohead dashtype 2 linecolor rgb "#208020"
set label 1 "band search" at graph 0.02, graph 0.94 left
set label 2 sprintf("loop released %.2f µs", $release) at $release, graph 0.06 right offset -0.5, 0
set label 3 sprintf("lock %.2f µs", $lock) at $lock, graph 0.94 left offset 0.5, 0 textcolor rgb "#208020"
plot "$work/transient.txt" skip 1 using (\$1 * 1e6):2 with lines linecolor rgb "#1f5fbf" title "vctrl", \
     "" skip 1 using (\$1 * 1e6):3 axes x1y2 with steps linecolor rgb "#c03020" title "band"

# acquisition, enlarged
set origin 0.42, 0.13
set size 0.46, 0.34
unset title
unset xlabel
unset ylabel
unset y2label
unset y2tics
unset arrow
unset label
unset key
set ytics 0.1 mirror font ",8"
set xtics 0.5 font ",8"
set xrange [$release - 0.1:$release + 2.0]
set yrange [0.2:0.7]
set object 2 rect from graph 0, graph 0 to graph 1, graph 1 fillcolor rgb "white" fillstyle solid behind
set label 4 "acquisition" at graph 0.97, graph 0.88 right
plot "$work/transient.txt" skip 1 using (\$1 * 1e6):2 with lines linecolor rgb "#1f5fbf"
unset multiplot
EOF

# phase noise by source at the channel that sets jitter_ps
channel=$("$model" figures "$1" | sed -n 's/^jitter_ps estimate: .* at channel \([0-9.]*\),.*/\1/p')
[ -n "$channel" ] || { echo "$0: figures gave no jitter_ps channel for $1" >&2; exit 1; }
"$model" noise "$1" --channel "$channel" > "$work/noise.txt"

gnuplot <<EOF
$terminal
set output "$here/phase_noise.png"
set title sprintf("Output phase noise by source at N = %g, model from bench model parameters, $corner_tt", $channel)
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set xrange [1e4:5e7]
set yrange [-180:*]
set grid
set key top right box opaque
plot for [column = 2:6] "$work/noise.txt" using 1:column with lines title columnheader(column), \
     "" skip 1 using 1:7 with lines linecolor rgb "black" linewidth 2 title "total"
EOF

ls -l "$here"/*.png
