# command_env.sh BENCH: sourced by the command benches (blocks.sh, loop.sh). Sets corner
# and out (signoff's corner and run folder, or tt and build/BENCH/CORNER by hand), meas
# (the measurement command, which must be built), fig and show (benches/figs.sh), and
# lock_point (below).
bench_name=$1
corner=${SIGNOFF_CORNER:-tt}
out=${SIGNOFF_DIR:-build/$1/$corner}
mkdir -p "$out"
meas=build/bin/pllmeasure
[ -x "$meas" ] || { echo "$1: $meas is not built (make)" >&2; exit 1; }
# fig and show (benches/figs.sh)
source "$(dirname "${BASH_SOURCE[0]}")/figs.sh"
# lock_point TABLE: the corner's lock point and trim code from its tuning table (the pump
# and model benches, on the kept benches/osc/CORNER.tsv or OSC_TABLE): pllmeasure lock gives
# the lock band and lock vd, pllmodel trim-code the code the logic sets for that band (its
# count at vd = 0), as the blocks and loop benches take them; sets band, vdl and trim,
# writes $out/lock.txt and $out/trim_code.txt, prints lock_band, lock_vd, trim_code and
# trim_residual_counts; ends the bench when the table is missing or a command fails
lock_point() {
  [ -f "$1" ] || { echo "$bench_name: no tuning table for corner $corner ($1; make osc-tables, or OSC_TABLE)" >&2; exit 1; }
  "$meas" lock "$1" > "$out/lock.txt" || { echo "$bench_name: pllmeasure lock failed on $1" >&2; exit 1; }
  band=$(fig lock_band "$out/lock.txt") || { echo "$bench_name: no lock_band in $out/lock.txt" >&2; exit 1; }
  vdl=$(fig lock_vd "$out/lock.txt") || { echo "$bench_name: no lock_vd in $out/lock.txt" >&2; exit 1; }
  echo "lock_band = $band"
  echo "lock_vd = $vdl"
  build/bin/pllmodel trim-code "$1" > "$out/trim_code.txt" ||
    { echo "$bench_name: pllmodel trim-code failed on $1" >&2; exit 1; }
  trim=$(fig trim_code "$out/trim_code.txt") || { echo "$bench_name: no trim_code in $out/trim_code.txt" >&2; exit 1; }
  echo "trim_code = $trim"
  show trim_residual_counts residual_counts "$out/trim_code.txt"
}
