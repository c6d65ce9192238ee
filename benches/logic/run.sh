#!/usr/bin/env bash
set -euo pipefail

if [[ -z "${SIGNOFF_DIR:-}" ]]; then
  echo "run.sh: SIGNOFF_DIR is not set" >&2
  exit 1
fi
run_dir=$SIGNOFF_DIR
bench=build/bin/lapel_logic_bench
params=tests/cases/logic/params_tt.txt
slow_params=tests/cases/logic/params_slow.txt

# reset test in icarus
iverilog -g2012 -o "$run_dir/lapel_top_reset.vvp" tests/rtl/lapel_top_reset_tb.sv rtl/*.sv
vvp -n "$run_dir/lapel_top_reset.vvp" > "$run_dir/reset.log" 2>&1 || {
  cat "$run_dir/reset.log" >&2
  echo "run.sh: the reset test stopped with an error" >&2
  exit 1
}
if ! grep -E '^reset_unknowns = [0-9]+$' "$run_dir/reset.log"; then
  cat "$run_dir/reset.log" >&2
  echo "run.sh: the reset test printed no reset_unknowns line" >&2
  exit 1
fi
grep '^unknown:' "$run_dir/reset.log" || true

# scenarios around the loop model
if [[ ! -x $bench ]]; then
  echo "run.sh: $bench is missing, build it with make $bench" >&2
  exit 1
fi
status=0
for file in "$params" "$slow_params"; do
  if [[ ! -r $file ]]; then
    echo "run.sh: cannot read the parameter file $file" >&2
    exit 1
  fi
done
"$bench" "$params" "$slow_params" > "$run_dir/scenarios.log" 2> "$run_dir/scenarios.err" || status=$?
cat "$run_dir/scenarios.log"
if [[ $status -ne 0 ]]; then
  cat "$run_dir/scenarios.err" >&2
  echo "run.sh: $bench exited with status $status" >&2
  exit 1
fi
if ! grep -qE '^failures = [0-9]+$' "$run_dir/scenarios.log"; then
  echo "run.sh: $bench printed no failures line" >&2
  exit 1
fi
