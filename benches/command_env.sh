# command_env.sh BENCH: sourced by the command benches (blocks.sh, loop.sh). Sets corner
# and out (signoff's corner and run folder, or tt and build/BENCH/CORNER by hand), meas
# (the measurement command, which must be built), and fig NAME FILE, which prints the
# figure NAME of a "name = number" file (its last line of that name) and fails when it
# is missing.
bench_name=$1
corner=${SIGNOFF_CORNER:-tt}
out=${SIGNOFF_DIR:-build/$1/$corner}
mkdir -p "$out"
meas=build/bin/pllmeasure
[ -x "$meas" ] || { echo "$1: $meas is not built (make)" >&2; exit 1; }
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }
# show NAME KEY FILE: prints "NAME = value" of the figure KEY of FILE, and ends the bench
# (exit 1) when FILE has no such figure: a missing figure is never printed empty
show() {
  local v
  v=$(fig "$2" "$3") || { echo "${bench_name:-bench}: no figure $2 in $3" >&2; exit 1; }
  echo "$1 = $v"
}
