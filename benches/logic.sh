#!/usr/bin/env bash
# logic: the logic's self-checking bench around the loop model, and its Icarus reset test.
#   1. build/bin/logic_bench (model/logic_bench/) on the sample loop (tests/cases/
#      model_tt.params, model_tt_tuning.tsv) and the bench's own spread of oscillator, pump
#      and filter parameters around it (tests/cases/logic_spread.tsv): one line a case,
#      PASS or FAIL with its figures, then failures, cases, monitor_error_pct, false_flags;
#   2. make -C rtl reset-test, built into this run's folder: reset_unknown_outputs.
# No analog corner bears on the logic (signoff/pll.toml gives the bench no_corners). It
# builds nothing: the project's `make` builds the model, the Verilated logic and the bench,
# and a missing one fails here. It fails (non-zero) when either part can't run or a figure
# is missing. Works in $SIGNOFF_DIR, or build/logic/tt by hand: bash benches/logic.sh
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic/tt}
mkdir -p "$out"
out=$(cd "$out" && pwd)
bench=build/bin/logic_bench
[ -x "$bench" ] || { echo "logic: $bench is not built (make)" >&2; exit 1; }
# the figure NAME of a "name = number" file (its last line of that name); fails when missing
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }

# 1. the bench around the model
status=0
"$bench" tests/cases/model_tt.params tests/cases/model_tt_tuning.tsv tests/cases/logic_spread.tsv \
  > "$out/logic_bench.txt" 2> "$out/logic_bench.err" || status=$?
cat "$out/logic_bench.txt"
if [ "$status" -ne 0 ]; then
  cat "$out/logic_bench.err" >&2
  echo "logic: the logic bench could not run (status $status)" >&2
  exit 1
fi
for k in failures cases false_flags; do
  fig "$k" "$out/logic_bench.txt" > /dev/null || { echo "logic: the bench printed no $k" >&2; exit 1; }
done

# 2. the reset test (Icarus), built into this run's folder
make -s -C rtl reset-test BUILD="$out/rtl" > "$out/reset_test.log" 2>&1 || {
  cat "$out/reset_test.log" >&2
  echo "logic: the reset test could not run" >&2
  exit 1
}
unknown=$(fig reset_unknown_outputs "$out/reset_test.log") || { echo "logic: the reset test printed no result" >&2; exit 1; }
echo "reset_unknown_outputs = $unknown"
