#!/usr/bin/env bash
# crossings.sh [OUTDIR]: each block's shortest bench once at the crossings of the
# specification's ranges (design review D7), outside CI (make crossings):
#   ss_cold  slow devices and worst-case passives at -40 C and 1.14 V
#   ff_hot   fast devices and best-case passives at 125 C and 1.14 V
#   ss_bcs   slow devices with best-case passives (125 C, 1.14 V)
#   ff_wcs   fast devices with worst-case passives (-40 C, 1.26 V)
# (benches/run_deck holds these corners beside tt, ss_hot and ff_cold.)
# Benches, a block or a group a line (the deck's own figures, "name = number"):
#   bias      pump_bias.sp                 currents, taps, vcmc, start-up
#   refbuf    div_refbuf.sp                refbuf and div2_ref
#   osc_gm    osc_gm.sp                    the oscillator's start-up margin
#   band0     osc_tune.sp band 0, 5 points the top of the range (vd = +0.7 V)
#   band7     osc_tune.sp band 7, 5 points the bottom of the range (vd = -0.7 V)
#   obuf      div_obuf.sp                  7.5 GHz output buffer into 40 fF a side
#   chain     div_chain.sp                 /2, cml2cmos, /15, /4 at 7.5 GHz
#   divmax    div_margin.sh                highest input frequency that divides by 30 (at
#                                          0.53 V a side)
#   tuning    tuning.sh, div_margin.sh     the blocks bench's oscillator and divider part:
#                                          all bands (f_low, f_high, overlap), the lock band,
#                                          Kv, Kcm, the supply pushing at the lock point, and
#                                          the chain's margin at the table's least swing
#   pump      pump.sh                      static phase error and mismatch over vd
#   model     tuning.sh, pump_params.sh,   the blocks bench's loop-model steps: the tuning
#             model_params.sh, pllmodel    table (all bands, the lock band's nine rows),
#                                          the pump and filter at its lock point at the
#                                          trim code there, then pllmodel trim (bw_mhz,
#                                          peaking_db: worst of the lock point and both
#                                          window ends, each at every code its count can
#                                          read; the window's scan beside) and
#                                          pllmodel lock (lock_time_us from reset)
# Writes OUTDIR/CORNER/NAME/ (each run's folder) and OUTDIR/summary.txt: one line a figure,
# "corner bench name = value" (wall_s: the run's wall time, no row), and "corner bench
# FAILED" for a run that did not complete.
# JOBS runs side by side (default 3, one ngspice thread each). Exit status non-zero when
# any run failed; the summary still lists every run.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${1:-build/crossings}
jobs=${JOBS:-3}
corners=${CORNERS:-"ss_cold ff_hot ss_bcs ff_wcs"}
mkdir -p "$out"
out=$(cd "$out" && pwd)

bench_name=crossings
source "$(dirname "${BASH_SOURCE[0]}")/figs.sh"   # fig, show
tuning() {  # tuning CORNER DIR: benches/blocks.sh's oscillator and divider steps at CORNER
  local c=$1 d=$2 amp
  bash benches/tuning.sh "$d/tuning" "$c" || return 1
  build/bin/pllmeasure tuning "$d/tuning/tuning.tsv" > "$d/tuning.txt" || return 1
  cat "$d/tuning.txt"
  show pushing_mhz_per_v pushing_mhz_per_v "$d/tuning/figures.txt"
  show pushing_over_kv_pct pushing_over_kv_pct "$d/tuning/figures.txt"
  show amp_diff_min_v amp_diff_min_v "$d/tuning/figures.txt"
  show amp_diff_max_v amp_diff_max_v "$d/tuning/figures.txt"
  amp=$(awk -v a="$(fig amp_diff_min_v "$d/tuning/figures.txt")" 'BEGIN { printf "%.3f", a / 2 }')
  bash benches/div_margin.sh "$d/div_margin" "$c" "$amp" > "$d/div_margin.txt" || return 1
  cat "$d/div_margin.txt"
  awk -v f="$(fig div_fmax_ghz "$d/div_margin.txt")" -v h="$(fig f_high_ghz "$d/tuning.txt")" \
    'BEGIN { if (h <= 0) exit 1; printf "div_margin_pct = %.2f\n", 100 * (f / h - 1) }'
}
model() {  # model CORNER DIR: the loop model's rows at CORNER, from the blocks bench's inputs
  local c=$1 d=$2 band vd f v
  # the tuning table in blocks mode: every band's ends, the lock band's nine rows and its
  # neighbours' vd = 0 (the window ends, the band steps, the search from reset); the loop
  # bench's lock-mode table holds the lock band alone, on which pllmodel response stops
  bash benches/tuning.sh "$d/tuning" "$c" > "$d/tuning.out" 2>&1 ||
    { echo "crossings: benches/tuning.sh failed (see $d/tuning.out)" >&2; return 1; }
  build/bin/pllmeasure lock "$d/tuning/tuning.tsv" > "$d/lock_table.txt" || return 1
  band=$(fig lock_band "$d/lock_table.txt") || return 1
  vd=$(fig lock_vd "$d/lock_table.txt") || return 1
  for f in lock_band lock_vd kv_mhz_per_v kcm_mhz_per_v; do
    v=$(fig "$f" "$d/lock_table.txt") || return 1; echo "table_$f = $v"
  done
  # the trim code the logic sets at the lock point, then the pump and filter there at that
  # code, the model's parameters
  build/bin/pllmodel trim-code "$d/tuning/tuning.tsv" > "$d/trim_code.txt" || return 1
  local trim
  trim=$(fig trim_code "$d/trim_code.txt") || return 1
  sed 's/^/lock_/' "$d/trim_code.txt" | grep -v '^lock_lock_band'
  bash benches/pump_params.sh "$d/params" "$c" "$band" "$vd" "$trim" > "$d/params.txt" || return 1
  cat "$d/params.txt"
  bash benches/model_params.sh "$d/params.txt" "$d/model.params" || return 1
  # the model as the blocks bench takes it: the untrimmed response (model_*), the trim's
  # figures (model_trim_*: the lock point and both window ends at every code the count can
  # read, and the scan of the window), lock time from reset
  build/bin/pllmodel response "$d/model.params" "$d/tuning/tuning.tsv" > "$d/response.txt" || return 1
  build/bin/pllmodel trim "$d/model.params" "$d/tuning/tuning.tsv" > "$d/trim.txt" || return 1
  build/bin/pllmodel lock "$d/model.params" "$d/tuning/tuning.tsv" > "$d/lock_time.txt" || return 1
  sed 's/^/model_/' "$d/response.txt" "$d/lock_time.txt"
  sed 's/^/model_trim_/' "$d/trim.txt"
  v=$(fig bw_worst_mhz "$d/trim.txt") || return 1; echo "bw_mhz = $v"
  v=$(fig peaking_db "$d/trim.txt") || return 1; echo "peaking_db = $v"
  v=$(fig lock_time_us "$d/lock_time.txt") || return 1; echo "lock_time_us = $v"
}
export -f fig tuning model

one() {  # one CORNER NAME: the bench NAME at CORNER into $out/CORNER/NAME
  local c=$1 n=$2 d=$out/$1/$2 rc=0 t0=$SECONDS
  mkdir -p "$d"
  case "$n" in
    bias)   benches/run_deck benches/pump_bias.sp -c "$c" -o "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    refbuf) benches/run_deck benches/div_refbuf.sp -c "$c" -o "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    osc_gm) benches/run_deck benches/osc_gm.sp -c "$c" -o "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    band0)  benches/run_deck benches/osc_tune.sp -c "$c" -o "$d" -p band=0 -p pts=5 > "$d/run.txt" 2>&1 || rc=$? ;;
    band7)  benches/run_deck benches/osc_tune.sp -c "$c" -o "$d" -p band=7 -p pts=5 > "$d/run.txt" 2>&1 || rc=$? ;;
    obuf)   benches/run_deck benches/div_obuf.sp -c "$c" -o "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    chain)  benches/run_deck benches/div_chain.sp -c "$c" -o "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    divmax) bash benches/div_margin.sh "$d/runs" "$c" > "$d/run.txt" 2>&1 || rc=$? ;;
    tuning) tuning "$c" "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    pump)   # the pump bench reads the corner's tuning table (CI's corners keep theirs in
            # benches/osc/): made here first, as the blocks bench makes it
            { bash benches/tuning.sh "$d/tuning" "$c" > "$d/tuning.out" 2>&1 &&
              OSC_TABLE=$d/tuning/tuning.tsv SIGNOFF_CORNER=$c SIGNOFF_DIR=$d/runs bash benches/pump.sh; } \
              > "$d/run.txt" 2>&1 || rc=$? ;;
    model)  model "$c" "$d" > "$d/run.txt" 2>&1 || rc=$? ;;
    *) echo "crossings: unknown bench $n" >&2; return 2 ;;
  esac
  # the figures: the deck's log (or the script's output), "name = number" lines
  local logs=("$d/run.txt") f
  for f in "$d"/*.log; do [ -f "$f" ] && logs+=("$f"); done
  if [ $rc -ne 0 ]; then
    echo "$c $n FAILED (status $rc; see $d)" > "$d/figures.txt"
  else
    awk -v c="$c" -v n="$n" 'NF == 3 && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { print c, n, $1, "=", $3 }
      /^(tune|osc) / { print c, n, $0 }' "${logs[@]}" > "$d/figures.txt"
  fi
  # the run's wall time (recorded, no row)
  echo "$c $n wall_s = $((SECONDS - t0))" >> "$d/figures.txt"
  return $rc
}
export -f one
export out

benches=${BENCHES:-"bias refbuf osc_gm obuf chain tuning pump model"}
for c in $corners; do for n in $benches; do echo "$c $n"; done; done |
  xargs -P "$jobs" -L 1 bash -c 'one "$0" "$1"'
status=$?
: > "$out/summary.txt"
for c in $corners; do for n in $benches; do
  if [ -f "$out/$c/$n/figures.txt" ]; then cat "$out/$c/$n/figures.txt" >> "$out/summary.txt"
  else echo "$c $n FAILED (no result)" >> "$out/summary.txt"; fi
done; done
echo "crossings: summary in $out/summary.txt"
exit $status
