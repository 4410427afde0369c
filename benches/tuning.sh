#!/usr/bin/env bash
# tuning.sh OUTDIR [CORNER [lock]]: the oscillator's tuning table at one corner.
#
# Runs benches/osc_tune.sp (the oscillator with the real bias, its lines on the loop
# filter, its tank loaded as in pll_top) through benches/run_deck:
#   all (default): every band 0..7 at vd = 0.7 V * (-1 -0.4 0 0.4 1) (range, step and
#     overlap need only the ends and the middle), the lock band at the other four of the
#     nine points (-0.7 -0.2 0.2 0.7), the lock band at vd = 0 with the common mode 50 mV
#     above and below vdd/2 (common-mode gain Kcm), and the supply pushing at the lock
#     point (vdd -/+ 30 mV);
#   lock: band 3 at the nine points and its common-mode points, then the neighbours
#     towards 7.5 GHz while they could lock nearer vd = 0 (the lock band at all nine
#     points and its common-mode points; no pushing). The loop bench and the spur's
#     mismatch samples use it.
# The lock band is build/bin/pllmeasure lock's: the band reaching 7.5 GHz with the
# smallest |vd|. pllmeasure needs common-mode rows, so they are taken first at band 3
# (the centre band) and again at the lock band when that is another band; the table keeps
# the lock band's only.
# Writes OUTDIR/tuning.tsv (header: band vd vcm f_hz), OUTDIR/osc.tsv
# (band vd vcm amp_v ivdd_a), OUTDIR/push.tsv (band vd vdd f_hz; all mode) and
# OUTDIR/figures.txt (the tank's swing, the supply current and, in all mode, the supply
# pushing); the tuning figures are pllmeasure's (benches/blocks.sh).
# Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST set) run_deck uses those and
# ignores CORNER. Exit status non-zero when a run fails or a point does not oscillate.
# Single-threaded at tt: about 11 minutes (lock: about 4).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
meas=$root/build/bin/pllmeasure
[ -x "$meas" ] || { echo "tuning.sh: $meas is not built (make)" >&2; exit 1; }
out=${1:?usage: tuning.sh OUTDIR [CORNER [lock]]}
corner=${2:-tt}
mode=${3:-all}
mkdir -p "$out"
out=$(cd "$out" && pwd)
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }

runs=()      # run folders whose tuning rows go into the table
cmband=""    # band of the common-mode rows in the table

run() {  # run NAME band [NAME=VALUE ...]: one osc_tune.sp run, its rows into NAME/*.tsv
  local name=$1 band=$2; shift 2
  local d=$out/$name p=() a
  for a in "$@"; do p+=(-p "$a"); done
  if ! "$here/run_deck" "$here/osc_tune.sp" -c "$corner" -o "$d" -p band="$band" "${p[@]}"; then
    echo "tuning.sh: run $name failed" >&2; exit 1
  fi
  local log=$d/osc_tune.log
  if grep -q '^osc_tune: no oscillation' "$log"; then
    grep '^osc_tune: no oscillation' "$log" >&2; exit 1
  fi
  grep -qE '^(tune|push) ' "$log" || { echo "tuning.sh: run $name printed no point" >&2; exit 1; }
  awk '/^tune /{print $2, $3, $4, $5}' "$log" > "$d/tune.tsv"
  awk '/^push /{print $2, $3, $4, $5}' "$log" > "$d/push.tsv"
  awk '/^osc /{print $2, $3, $4, $5, $6}' "$log" > "$d/osc.tsv"
}
table() {  # the tables from the runs kept, with the common-mode rows of cmband
  echo "band vd vcm f_hz" > "$out/tuning.tsv"
  echo "band vd vcm amp_v ivdd_a" > "$out/osc.tsv"
  local r
  for r in "${runs[@]}" "cm_lo$cmband" "cm_hi$cmband"; do
    cat "$out/$r/tune.tsv" >> "$out/tuning.tsv"
    cat "$out/$r/osc.tsv" >> "$out/osc.tsv"
  done
}
lock() {  # lock: pllmeasure lock on the table; sets lb (band) and lv (vd)
  table
  "$meas" lock "$out/tuning.tsv" > "$out/lock.txt" || return 1
  lb=$(fig lock_band "$out/lock.txt")
  lv=$(fig lock_vd "$out/lock.txt")
}
cm() {  # cm BAND: the common-mode points of BAND at vd = 0
  run "cm_lo$1" "$1" dvcm=-0.05 vdmax=0
  run "cm_hi$1" "$1" dvcm=0.05 vdmax=0
  cmband=$1
}
has() { local r; for r in "${runs[@]}"; do [ "$r" = "$1" ] && return 0; done; return 1; }

if [ "$mode" = lock ]; then
  run band3 3; runs+=(band3); dense=" 3 "
else
  for b in 0 1 2 3 4 5 6 7; do run "band$b" "$b" pts=5; runs+=("band$b"); done
  dense=" "
fi
cm 3
if ! lock; then
  # band 3 alone reaches no 7.5 GHz within the pump's range: its neighbours too
  [ "$mode" = lock ] || { echo "tuning.sh: no band reaches 7.5 GHz" >&2; exit 1; }
  for b in 2 4; do run "band$b" "$b" pts=5; runs+=("band$b"); done
  lock || { echo "tuning.sh: bands 2-4 reach no 7.5 GHz" >&2; exit 1; }
fi
# The lock band gets all nine points; a neighbour towards 7.5 GHz not yet run might lock
# nearer vd = 0 (pllmeasure's choice): run it, and choose again.
while :; do
  if [[ $dense != *" $lb "* ]]; then
    run "dense$lb" "$lb" pts=4; runs+=("dense$lb"); dense="$dense$lb "
    lock || { echo "tuning.sh: pllmeasure lock failed" >&2; exit 1; }; continue
  fi
  nb=$(awk -v b="$lb" -v v="$lv" 'BEGIN { print (v > 0) ? b - 1 : b + 1 }')
  if [ "$nb" -ge 0 ] && [ "$nb" -le 7 ] && ! has "band$nb" && ! has "dense$nb"; then
    run "band$nb" "$nb" pts=5; runs+=("band$nb")
    lock || { echo "tuning.sh: pllmeasure lock failed" >&2; exit 1; }; continue
  fi
  break
done
if [ "$lb" != "$cmband" ]; then
  cm "$lb"
  lock || { echo "tuning.sh: pllmeasure lock failed" >&2; exit 1; }
fi
cp "$out/lock.txt" "$out/lock_figures.txt"
# cm_lo, cm_hi: the lock band's common-mode runs under their plain names (the loop bench
# reads the corner's vdd from cm_hi's header)
ln -sfn "cm_lo$cmband" "$out/cm_lo"
ln -sfn "cm_hi$cmband" "$out/cm_hi"

# Figures of the tank (swing, bench supply current) over every point, and the pushing.
awk 'NR>1 { if(min==""||$4<min) min=$4; if($4>max) max=$4; s+=$5; c++ }
  END{ printf "amp_diff_min_v = %.3f\namp_diff_max_v = %.3f\nivdd_ma = %.3f\n", min, max, s/c*1e3 }' "$out/osc.tsv" > "$out/figures.txt"
if [ "$mode" != lock ]; then
  # Supply pushing at the lock point: df/dVDD over vdd -/+ 30 mV with vd and band held
  # and the lines' common mode at VDD/2 (as the pump holds them at vcmc); as a share of
  # Kv at the lock point (pllmeasure's, per volt of vd).
  run push "$lb" push=1 vdpt="$lv"
  cp "$out/push/push.tsv" "$out/push.tsv"
  kv=$(fig kv_mhz_per_v "$out/lock.txt")
  awk -v kv="$kv" 'NR == 1 { v1 = $3; f1 = $4 } NR == 2 { v2 = $3; f2 = $4 }
    END { if (NR != 2 || v2 <= v1 || f1 <= 0 || f2 <= 0 || kv == 0) exit 1
          p = (f2 - f1) / (v2 - v1) / 1e6
          printf "pushing_mhz_per_v = %.3f\npushing_over_kv_pct = %.2f\n", p, 100 * p / kv }' \
    "$out/push.tsv" >> "$out/figures.txt" || { echo "tuning.sh: pushing points unusable" >&2; exit 1; }
fi
exit 0
