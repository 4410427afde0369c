#!/usr/bin/env bash
# tuning.sh OUTDIR [CORNER [lock]]: the oscillator's tuning table at one corner.
#
# Runs benches/osc_tune.sp through benches/run_deck for every band (0..7) at
# control common mode vdd/2 and vd = 0.7 V * (-1 -0.7 -0.4 -0.2 0 0.2 0.4 0.7 1),
# then the band nearest 7.5 GHz at vd = 0 with the common mode 50 mV above and
# below vdd/2 (common-mode gain Kcm).  With "lock" it runs only the lock band
# over the same vd points (the band is found from band 3 by steps of one, while
# its vd = 0 point is more than half a band from 7.5 GHz) and its common-mode points.
# Writes OUTDIR/tuning.tsv (header: band vd vcm f_hz), OUTDIR/osc.tsv
# (band vd vcm amp_v ivdd_a) and OUTDIR/figures.txt (the tank's swing and the
# supply current); the tuning figures are pllmeasure's (benches/blocks.sh).
# Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST set) run_deck uses those and
# ignores CORNER.  Exit status non-zero when a run fails or a point does not
# oscillate.  Single-threaded: about 4 minutes at tt (about 1.5 with lock).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: tuning.sh OUTDIR [CORNER [lock]]}
corner=${2:-tt}
mode=${3:-all}
mkdir -p "$out"
out=$(cd "$out" && pwd)
fail=0
tsv=$out/tuning.tsv
osc=$out/osc.tsv
echo "band vd vcm f_hz" > "$tsv"
echo "band vd vcm amp_v ivdd_a" > "$osc"

run() {  # run NAME band dvcm vdmax: one osc_tune.sp run, rows into NAME.tsv
  local d=$out/$1
  if ! "$here/run_deck" "$here/osc_tune.sp" -c "$corner" -o "$d" \
       -p band="$2" -p dvcm="$3" -p vdmax="$4"; then
    echo "tuning.sh: run $1 failed" >&2; fail=1; return
  fi
  local log=$d/osc_tune.log
  grep -q '^tune ' "$log" || { echo "tuning.sh: run $1 printed no point" >&2; fail=1; return; }
  awk '/^tune /{print $2, $3, $4, $5}' "$log" > "$d/tune.tsv"
  awk '/^osc /{print $2, $3, $4, $5, $6}' "$log" > "$d/osc.tsv"
  if grep -q '^osc_tune: no oscillation' "$log"; then
    grep '^osc_tune: no oscillation' "$log" >&2; fail=1
  fi
}
keep() {  # keep NAME: its rows go into the tables
  [ -f "$out/$1/tune.tsv" ] && cat "$out/$1/tune.tsv" >> "$tsv"
  [ -f "$out/$1/osc.tsv" ] && cat "$out/$1/osc.tsv" >> "$osc"
  true
}
f_at0() {  # f_at0 NAME: frequency at vd = 0
  awk '$2 == 0 {print $4}' "$out/$1/tune.tsv"
}

if [ "$mode" = lock ]; then
  # From band 3, step towards 7.5 GHz while the vd = 0 point is more than half a
  # band step (about 85 MHz) away; at most three steps.
  bc=3; tries=0
  while :; do
    run lock$bc "$bc" 0 0.7
    [ $fail -eq 0 ] || exit 1
    f0=$(f_at0 lock$bc)
    nb=$(awk -v f="$f0" -v b="$bc" 'BEGIN{ if (f > 7.585e9 && b < 7) print b+1; else if (f < 7.415e9 && b > 0) print b-1; else print b }')
    tries=$((tries+1))
    if [ "$nb" = "$bc" ] || [ $tries -ge 3 ]; then break; fi
    bc=$nb
  done
  keep lock$bc
  run cm_lo "$bc" -0.05 0; run cm_hi "$bc" 0.05 0
  [ $fail -eq 0 ] && { keep cm_lo; keep cm_hi; }
  exit $fail
fi

for b in 0 1 2 3 4 5 6 7; do run band$b "$b" 0 0.7; keep band$b; done
# band whose vd = 0 point is nearest 7.5 GHz
bc=$(awk 'NR>1 && $2==0 && $4>0 {d=$4-7.5e9; if(d<0)d=-d; if(best==""||d<best){best=d; b=$1}} END{print b+0}' "$tsv")
run cm_lo "$bc" -0.05 0; keep cm_lo
run cm_hi "$bc" 0.05 0; keep cm_hi

# Figures: build/bin/pllmeasure tuning reads tuning.tsv (benches/blocks.sh); here only the
# tank's swing and the bench's supply current over all points.
awk 'NR>1 { if(min==""||$4<min) min=$4; if($4>max) max=$4; s+=$5; c++ }
  END{ printf "amp_diff_min_v = %.3f\namp_diff_max_v = %.3f\nivdd_ma = %.3f\n", min, max, s/c*1e3 }' "$osc" > "$out/figures.txt"
exit $fail
