#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

fail() {
  echo "power: $*" >&2
  exit 1
}

calc() {
  awk "BEGIN { printf \"%.12g\", $1 }"
}

(( $# == 3 )) || fail "usage: power.sh RUN_FOLDER BAND VCTRL"
run_dir=$(realpath -m "$1")
band=$2
vctrl=$3
header=$(realpath -m "${SIGNOFF_HEADER:?SIGNOFF_HEADER must name the corner header}")
netlist=$(realpath -m "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST must name the block netlist}")
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER must name the corner}
liberty=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells="bias_gen ref_buf pfd pump loop_filter vco vco_buf div23_cml div23 div2_tspc
  dcc_buf dcc_div2 dcc_core dcc_coarse dcc_tspc dcc_mux2 dcc_mux4 dcc_count"

[[ $band =~ ^[0-9]+$ ]] && (( band <= 15 )) || fail "BAND must be 0 to 15, not $band"
[[ $vctrl =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "VCTRL must be a voltage, not $vctrl"
[[ -r $header ]] || fail "cannot read the header $header"
[[ -r $netlist ]] || fail "cannot read the netlist $netlist"
[[ -r $liberty ]] || fail "cannot read the Liberty file $liberty"
for cell in $cells; do
  grep -q -i "^\.subckt $cell " "$netlist" || fail "the netlist $netlist holds no $cell"
done
command -v yosys > /dev/null || fail "yosys is not on the path"
mkdir -p "$run_dir"
cd "$run_dir"
log=$run_dir/power.log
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

declare -A power

# bias_gen, ref_buf, pfd and pump, locked with both edges together at the detector
simulate lock power_lock.sp
iref=$(meas_value lock iref_ua)
within "$iref" 10 40 || fail "run lock: bias_gen gives $iref uA of iref"
up_width=$(meas_value lock up_width_ps)
dn_width=$(meas_value lock dn_width_ps)
within "$up_width" 30 600 && within "$dn_width" 30 600 && within "$(calc "$up_width - $dn_width")" -30 30 \
  || fail "run lock: up is $up_width ps and dn $dn_width ps wide, not both the reset width"
echo "run lock: iref $iref uA, up $up_width ps, dn $dn_width ps" >> "$log"
for block in bias_gen ref_buf pfd pump; do
  power[$block]=$(meas_value lock "power_${block}_w")
done

# vco and vco_buf at BAND and VCTRL
simulate oscillator power_oscillator.sp band="$band" vctrl_set="$vctrl"
frequency=$(meas_value oscillator frequency_hz)
amplitude=$(meas_value oscillator amplitude_v)
within "$frequency" 2.5e9 4e9 && within "$amplitude" 0.1 1.5 \
  || fail "run oscillator: the tank runs at $frequency Hz with $amplitude V a side"
echo "run oscillator: $frequency Hz, $amplitude V a side" >> "$log"
for block in vco vco_buf; do
  power[$block]=$(meas_value oscillator "power_${block}_w")
done

# mmd at ratio 25 and the lane and word stages, from 3.2 GHz
simulate dividers power_dividers.sp
divider_count=$(meas_value dividers divider_count)
word_count=$(meas_value dividers word_count)
within "$divider_count" 24.9 25.1 && within "$word_count" 23.9 24.1 \
  || fail "run dividers: div_out took $divider_count input cycles and six word cycles $word_count"
echo "run dividers: mmd $(meas_value dividers power_mmd_w) W, lane and word $(meas_value dividers power_lane_word_w) W" >> "$log"
power[dividers]=$(meas_value dividers power_dividers_w)

# restorer, detecting and generating, the larger of the two
simulate duty_detect power_duty.sp generating=0
simulate duty_generate power_duty.sp generating=1
[[ $(meas_value duty_detect toggles) == 1 ]] || fail "run duty_detect: REF does not toggle"
[[ $(meas_value duty_generate toggles) == 1 ]] || fail "run duty_generate: the output does not toggle"
detect=$(meas_value duty_detect power_w)
generate=$(meas_value duty_generate power_w)
echo "run duty_detect: $detect W; run duty_generate: $generate W" >> "$log"
power[duty]=$(awk -v a="$detect" -v b="$generate" 'BEGIN { print (a > b) ? a : b }')

# logic, synthesised onto the kit's typical Liberty
# Each flop's clock is traced back through inverters and buffers to ref_clk, div_clk or dcc_clk.
# Every other net takes the fastest domain among the nets that drive it, and the detector inputs
# from the restorer count as dcc nets. Constant pins are left out.
mkdir -p logic
{
  echo "read_slang $(echo "$root"/rtl/*.sv) --top lapel_top"
  echo "synth -top lapel_top -flatten"
  echo "dfflibmap -liberty $liberty"
  echo "abc -liberty $liberty"
  echo "opt_clean"
  echo "stat -liberty $liberty"
  echo "write_json netlist.json"
} > logic/synth.ys
status=0
TIMEFORMAT='%3U %3S %3R'
{ time (cd logic && yosys -q -l yosys.log synth.ys > /dev/null 2>&1); } 2> logic/cpu.txt || status=$?
(( status == 0 )) || fail "yosys failed, see $run_dir/logic/yosys.log"
cpu=$(awk '{ print $1 + $2 }' logic/cpu.txt)
total_cpu=$(calc "$total_cpu + $cpu")
echo "run logic: $cpu s of CPU" >> "$log"
awk -v vdd="$vdd" -v f_ref=125e6 -v f_div=200e6 -v f_dcc=62.5e6 -v activity=0.1 '
  function bits_of(line, list,   text) {
    text = line; sub(/^[^[]*\[ */, "", text); sub(/ *\].*$/, "", text); gsub(/"/, "", text)
    return split(text, list, / *, */)
  }
  function output_of(cell,   list, count, k) {
    count = split(pins[cell], list, " ")
    for (k = 1; k <= count; k++) if ((type[cell], list[k]) in is_output) return connection[cell, list[k]]
    return ""
  }
  function clock_domain(bit,   guard) {
    for (guard = 0; guard < 100; guard++) {
      if (bit == ref_bit) return "ref"
      if (bit == div_bit) return "div"
      if (bit == dcc_bit) return "dcc"
      if ((bit in driver) && (driver[bit] in single_input) && type[driver[bit]] ~ /^sg13g2_(inv|buf|clkbuf|clkinv)_/) {
        clock_path[driver[bit]] = 1
        bit = single_input[driver[bit]]
        continue
      }
      return ""
    }
    return ""
  }
  function faster(a, b) {
    if (a == "") return b
    if (b == "") return a
    return (frequency[a] >= frequency[b]) ? a : b
  }

  FNR == 1 { file++ }
  file == 1 && $1 == "cell" { lib_cell = $2; gsub(/[(){"]/, "", lib_cell); pin = ""; next }
  file == 1 && $1 == "pin" { pin = $2; gsub(/[(){"]/, "", pin); next }
  file == 1 && pin != "" && $1 == "direction" { if ($3 ~ /input/) is_input[lib_cell, pin] = 1; else is_output[lib_cell, pin] = 1; next }
  file == 1 && pin != "" && $1 == "capacitance" && !((lib_cell, pin) in capacitance) { value = $3; sub(/;/, "", value); capacitance[lib_cell, pin] = value; next }
  file == 1 && pin != "" && $1 == "clock" && $3 ~ /true/ { is_clock[lib_cell, pin] = 1; next }
  file == 1 { next }

  /^      "ports": \{/ { section = "ports"; next }
  /^      "cells": \{/ { section = "cells"; next }
  /^      "netnames": \{/ { section = "netnames"; next }
  section == "ports" && /^        "/ { port = $1; gsub(/[":]/, "", port); next }
  section == "ports" && /"direction":/ { direction = $2; gsub(/[",]/, "", direction); next }
  section == "ports" && /"bits":/ {
    count = bits_of($0, list)
    for (k = 1; k <= count; k++) if (direction == "input") input_port[list[k]] = port
    next
  }
  section == "cells" && /^        "/ { cells++; next }
  section == "cells" && /"type":/ { value = $2; gsub(/[",]/, "", value); type[cells] = value; next }
  section == "cells" && /^            "[^"]+": \[/ {
    pin = $1; gsub(/[":]/, "", pin)
    bits_of($0, list)
    connection[cells, pin] = list[1]
    pins[cells] = pins[cells] " " pin
    next
  }
  section == "netnames" && /^        "/ { net = $1; gsub(/[":]/, "", net); next }
  section == "netnames" && /"bits":/ && net == "dcc_clk" { bits_of($0, list); dcc_bit = list[1]; next }

  END {
    frequency["ref"] = f_ref; frequency["div"] = f_div; frequency["dcc"] = f_dcc
    for (bit in input_port) {
      if (input_port[bit] == "ref_clk") ref_bit = bit
      if (input_port[bit] == "div_clk") div_bit = bit
    }
    if (ref_bit == "" || div_bit == "" || dcc_bit == "") { print "error the netlist lacks ref_clk, div_clk or dcc_clk"; exit 1 }
    if (cells == 0) { print "error the netlist holds no cells"; exit 1 }

    # drivers, and the flops by their clock pin
    for (cell = 1; cell <= cells; cell++) {
      count = split(pins[cell], list, " ")
      inputs = 0
      for (k = 1; k <= count; k++) {
        if (!((type[cell], list[k]) in is_input) && !((type[cell], list[k]) in is_output)) {
          print "error no pin " list[k] " of " type[cell] " in the Liberty file"; exit 1
        }
        if ((type[cell], list[k]) in is_output) driver[connection[cell, list[k]]] = cell
        else { inputs++; single_input[cell] = connection[cell, list[k]] }
        if ((type[cell], list[k]) in is_clock) clocked[cell] = list[k]
      }
      if (inputs != 1) delete single_input[cell]
    }

    # clock domains
    for (cell = 1; cell <= cells; cell++) {
      if (!(cell in clocked)) continue
      flop_domain[cell] = clock_domain(connection[cell, clocked[cell]])
      if (flop_domain[cell] == "") { print "error a flop clock reaches none of ref_clk, div_clk and dcc_clk"; exit 1 }
      flops[flop_domain[cell]]++
      net_domain[output_of(cell)] = flop_domain[cell]
    }
    clock_of[ref_bit] = "ref"; clock_of[div_bit] = "div"; clock_of[dcc_bit] = "dcc"
    for (pass = 0; pass < 100; pass++) {
      changed = 0
      for (cell in clock_path) {
        bit = output_of(cell)
        if ((single_input[cell] in clock_of) && !(bit in clock_of)) { clock_of[bit] = clock_of[single_input[cell]]; changed = 1 }
      }
      if (!changed) break
    }

    # data nets, from the flops and the input ports
    for (bit in input_port) {
      if (input_port[bit] ~ /^(rst_n|reg_)/) net_domain[bit] = "ref"
      else if (input_port[bit] ~ /^dcc_/) net_domain[bit] = "dcc"
    }
    for (pass = 0; pass < 1000; pass++) {
      changed = 0
      for (cell = 1; cell <= cells; cell++) {
        if ((cell in clocked) || (cell in clock_path)) continue
        domain = ""
        count = split(pins[cell], list, " ")
        for (k = 1; k <= count; k++) {
          bit = connection[cell, list[k]]
          if (((type[cell], list[k]) in is_input) && (bit in net_domain)) domain = faster(domain, net_domain[bit])
        }
        bit = output_of(cell)
        if (domain != "" && bit != "" && net_domain[bit] != faster(net_domain[bit], domain)) {
          net_domain[bit] = faster(net_domain[bit], domain); changed = 1
        }
      }
      if (!changed) break
    }

    # input pin capacitance by domain, in pF
    for (cell = 1; cell <= cells; cell++) {
      count = split(pins[cell], list, " ")
      for (k = 1; k <= count; k++) {
        if (!((type[cell], list[k]) in is_input)) continue
        bit = connection[cell, list[k]]
        value = capacitance[type[cell], list[k]]
        if ((type[cell], list[k]) in is_clock) clock_load[flop_domain[cell]] += value
        else if (bit in clock_of) clock_load[clock_of[bit]] += value
        else if (bit in net_domain) data_load[net_domain[bit]] += value
        else if (bit !~ /^[01xz]$/) unassigned++
      }
    }
    total = 0
    for (domain in frequency) {
      power = frequency[domain] * vdd * vdd * (clock_load[domain] + activity * data_load[domain]) * 1e-12
      total += power
      printf "domain %s: %.4g Hz, %d flops, clock pins %.4g pF, other inputs %.4g pF, %.4g W\n", domain, frequency[domain], flops[domain], clock_load[domain], data_load[domain], power
    }
    printf "cells %d, input pins in no domain %d\ntotal %.6g\n", cells, unassigned, total
  }' "$liberty" logic/netlist.json > logic/estimate.txt || fail "no logic estimate: $(grep '^error' logic/estimate.txt | sed 's/^error //')"
cat logic/estimate.txt >> "$log"
power[logic]=$(awk '$1 == "total" { print $2 }' logic/estimate.txt)
within "${power[logic]}" 1e-9 1 || fail "the logic estimate gives ${power[logic]} W"
echo "power: power_logic_w is an estimate, not a simulation: lapel_top synthesised by Yosys onto the typical Liberty, P = sum over the ref (125 MHz), div (200 MHz) and dcc (62.5 MHz) domains of f V^2 (flop clock pin C + 0.1 x other input pin C), pin C from the Liberty" >&2

blocks="bias_gen ref_buf pfd pump vco vco_buf dividers duty logic"
sum=0
for block in $blocks; do
  within "${power[$block]}" 0 1 || fail "the power of $block is ${power[$block]} W"
  sum=$(calc "$sum + ${power[$block]}")
done
echo "sum $sum W, total CPU $total_cpu s" >> "$log"
for block in $blocks; do
  echo "power_${block}_w $(calc "${power[$block]}")"
done
