#!/usr/bin/env bash
# tuning.sh OUTDIR [CORNER [all|kv]]: the oscillator's tuning table at one corner.
#
# Runs benches/osc_tune.sp (the oscillator with the real bias, its lines on the loop
# filter, its tank loaded as in pll_top) through benches/run_deck, one run after another.
# The lock band is the one that reaches 7.5 GHz with the smallest |vd| (build/bin/pllmeasure
# lock's rule; pllmeasure reach lists every band's reach by that rule, nearest first). The
# rows of a band are taken from the nine of osc_tune.sp (vd = -0.7 -0.49 -0.28 -0.14 0 0.14
# 0.28 0.49 0.7 V); each row is there for a figure:
#   all (default; the blocks bench):
#     1. every band 0..7 at its ends, vd = -/+0.7 V, in one run (range and overlap need
#        only the ends: f_low_ghz, f_high_ghz, band_overlap_pct), counted at 2-3.5 ns;
#     2. vd = 0 of the bands whose ends reach 7.5 GHz nearest vd = 0, then the lock band's
#        other six rows and its neighbours' vd = 0 (the model's band steps around the lock
#        band, and the band search's counts at vd = 0): the lock band has all nine rows,
#        for Kv at the lock point and for the model's lock point and half-band window ends
#        (their slopes come from the rows either side: without +/-0.49 V the window end at
#        tt reads its Kv 10 % low and the bandwidth 2.28 MHz in place of 3.49); counted at
#        6-8 ns; a band that could lock within 0.1 V of the lock band's |vd| gets the same
#        and is chosen between; then the two rows either side of its lock point counted
#        late, and a row at the lock point (below), whose run goes on to 150 ns for
#        blocks.sh's settled check (counted again over 140-150 ns: its tune2 line);
#     3. the lock band at vd = 0 with the common mode 50 mV above and below vdd/2 (Kcm),
#        and the supply pushing at the lock point (vdd -/+ 30 mV), counted at 8-11.6 ns;
#   kv (the spur's mismatch samples): from band 3, the vd = 0 point of each band towards
#     7.5 GHz while the next is nearer 7.5 GHz (the band search's rule), then the lock
#     band's two rows either side of its lock point (Kv) and its common-mode points (Kcm),
#     the rows counted at 6-8 ns as in all mode and none late (the spur needs Kv and Kcm,
#     not the lock point's 1 MHz). With KEPT, the corner's kept all-mode table
#     (benches/osc/CORNER.tsv, which the blocks bench's samples pass), the band is KEPT's
#     lock band with no walk, and KEPT's lock vd is the first estimate of the lock point
#     (two or three runs fewer; a mismatch sample locks within some 40 mV of the nominal
#     die, well inside the band). The pump and loop benches read KEPT itself.
# Every row stands at the vd its lines hold over its count (osc_tune.sp's measured mean,
# some 25 mV above its preset early on), not at the preset. In all mode the lock
# band's two rows either side of its lock point (by that vd) are then counted again over
# 52-60 ns (w_late), in place of their early counts, and again with the next row while the
# lock point leaves them, and one row more is counted there at the lock point itself: the
# early windows read the settled oscillator up to 1.1 MHz high even on the measured vd,
# the late one within 0.3 MHz, and the straight line between rows 0.21 V apart misses the
# bent curve by up to 1 MHz (osc_tune.sp's header, and blocks.sh's settled check). The other windows are osc_tune.sp's: the ends 2-3.5 ns, the
# rows between 6-8 ns; the common-mode and supply points, small differences of frequency
# whose drift depends on vcm and vdd, keep 8-11.6 ns (Kcm and pushing at 6-8 ns read 9 % and
# 18 % off); Kcm takes each common-mode row against its band's curve at the row's own vd.
# Writes OUTDIR/tuning.tsv (header: band vd vcm f_hz vd_set vcm_meas vbp vbn: vd the lines'
# measured mean, vcm the nominal common mode that groups the rows, vd_set the preset,
# vcm_meas, vbp and vbn the measured means of the common mode and the taps; read by column
# name), OUTDIR/rows.tsv (its rows at the nominal vcm, no header), OUTDIR/osc.tsv
# (band vd vcm amp_v ivdd_a), OUTDIR/push.tsv (band vd vdd f_hz vd_meas; all mode) and
# OUTDIR/figures.txt (the tank's swing, the supply current and, in all mode, the supply
# pushing); the tuning figures are pllmeasure's (benches/blocks.sh).
# Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST set) run_deck uses those and
# ignores CORNER. Exit status non-zero when a run fails or a point does not oscillate.
# Single-threaded. By signoff sim (blocks at tt / ss_hot / ff_cold, three
# at once beside four other runs on 8 cores): all 12.7 / 11.5 / 8.9 minutes with the
# lock-point row's run carried on to 150 ns for the settled check (at ff_cold no such row:
# a late row lay within 20 mV of the lock point, and blocks.sh runs the check after), to
# the check's end 12.7 / 11.5 / 12.5 minutes against 12.4 / 11.7 / 12.6 with a 60 ns row
# and a 150 ns check of its own (the load moved the runs more than the 80 s it saves: the
# 150 ns run took 240 / 189 s against 80 + 196 / 81 + 188 s); kv 1.5-1.7 minutes (5 to 6
# points; CI's spur samples at 99bc501).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
meas=$root/build/bin/pllmeasure
[ -x "$meas" ] || { echo "tuning.sh: $meas is not built (make)" >&2; exit 1; }
out=${1:?usage: tuning.sh OUTDIR [CORNER [all|kv [KEPT]]]}
corner=${2:-tt}
mode=${3:-all}
kept=${4:-}
case "$mode" in all|kv) ;; *) echo "tuning.sh: unknown mode $mode (all or kv)" >&2; exit 2;; esac
if [ -n "$kept" ]; then
  [ "$mode" = kv ] || { echo "tuning.sh: a kept table (KEPT) serves the kv mode only" >&2; exit 2; }
  [ -f "$kept" ] || { echo "tuning.sh: no kept table $kept" >&2; exit 1; }
  kept=$(cd "$(dirname "$kept")" && pwd)/$(basename "$kept")
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }

target=7.5e9
grid=(-0.7 -0.49 -0.28 -0.14 0 0.14 0.28 0.49 0.7)   # osc_tune.sp's nine rows (vdmax 0.7)
w_end=(tset=2n tend=3.5n)     # the bands' ends
w_row=(tset=6n tend=8n)       # the rows between them
w_late=(tset=52n tend=60n)    # the rows either side of the lock point (lines and taps settled)
# all mode: the row at the lock point runs on to 150 ns and is counted again over 140-150 ns
# (osc_tune.sp's second window: blocks.sh's settled check; its 32 charge kicks between the
# windows give the oscillator's ISF and frozen points, benches/osc_noise.sh, and move neither count)
w_settled=(tset2=140n tend2=150n kicks=32)

runs=()      # run folders whose tuning rows go into the table
late=()      # late runs: rows counted again in w_late, which take the place of their early counts
cmband=""    # band of the common-mode rows in the table

run() {  # run NAME band [NAME=VALUE ...]: one osc_tune.sp run, its rows into NAME/*.tsv
  local name=$1 band=$2; shift 2
  local d=$out/$name p=() a
  for a in "$@"; do p+=(-p "$a"); done
  if ! "$here/run_deck" "$here/osc_tune.sp" -c "$corner" -o "$d" -p band="$band" "${p[@]}"; then
    echo "tuning.sh: run $name failed" >&2; exit 1
  fi
  points_of "$name"
}
points_of() {  # points_of NAME: NAME/osc_tune.log's points into NAME/*.tsv
  local name=$1 d=$out/$1 log=$out/$1/osc_tune.log
  if grep -q '^osc_tune: no oscillation' "$log"; then
    grep '^osc_tune: no oscillation' "$log" >&2; exit 1
  fi
  grep -qE '^(tune|push) ' "$log" || { echo "tuning.sh: run $name printed no point" >&2; exit 1; }
  # tune.tsv: band, the lines' measured vd, the nominal vcm, f, the preset vd, the lines'
  # measured common mode and the taps' means (osc_tune.sp's tune lines, reordered)
  awk '/^tune / { if (NF != 9) { bad = 1; exit } print $2, $6, $4, $5, $3, $7, $8, $9 } END { exit bad }' \
    "$log" > "$d/tune.tsv" || { echo "tuning.sh: run $name printed a tune line without the lines' means" >&2; exit 1; }
  awk '/^push /{print $2, $3, $4, $5, $6}' "$log" > "$d/push.tsv"
  awk '/^osc /{print $2, $3, $4, $5, $6}' "$log" > "$d/osc.tsv"
}
table() {  # the tables from the runs kept, with the common-mode rows of cmband; a row that a
          # late run counted again (same band and preset vd) is taken from the late run
  local r
  for r in "${late[@]+"${late[@]}"}"; do cat "$out/$r/tune.tsv"; done > "$out/late_rows.tsv"
  for r in "${runs[@]}"; do cat "$out/$r/tune.tsv"; done |
    awk 'FILENAME == ARGV[1] { late[$1 " " sprintf("%.6f", $5)] = 1; next }
         !(($1 " " sprintf("%.6f", $5)) in late)' "$out/late_rows.tsv" - > "$out/rows.tsv"
  cat "$out/late_rows.tsv" >> "$out/rows.tsv"
  echo "band vd vcm f_hz vd_set vcm_meas vbp vbn" > "$out/tuning.tsv"
  cat "$out/rows.tsv" >> "$out/tuning.tsv"
  echo "band vd vcm amp_v ivdd_a" > "$out/osc.tsv"
  for r in "${runs[@]}" "${late[@]+"${late[@]}"}" ${cmband:+"cm_lo$cmband" "cm_hi$cmband"}; do
    cat "$out/$r/osc.tsv" >> "$out/osc.tsv"
  done
  for r in ${cmband:+"cm_lo$cmband" "cm_hi$cmband"}; do cat "$out/$r/tune.tsv" >> "$out/tuning.tsv"; done
}
# offset BAND: the mean of the lines' measured vd less the preset over BAND's rows so far
# (the tank's charge on the lines), so that a measured vd becomes a preset: about +25 mV
# at 6-11.6 ns
offset() {
  awk -v b="$1" '$1 == b { s += $2 - $5; n++ } END { printf "%.5f", n ? s / n : 0 }' "$out/rows.tsv"
}
# late BAND: BAND's two rows either side of its lock point (pllmeasure reach on the table,
# by the lines' measured vd) counted again in the late window w_late, in place of their
# early counts; then again until the lock point lies between two late rows (at most three
# late runs); then one more late row at the lock point
late() {
  local b=$1 k=0 pair new v
  while :; do
    reach
    [ "${#cand[@]}" -gt 0 ] || { echo "tuning.sh: no band reaches 7.5 GHz ($out/tuning.tsv)" >&2; exit 1; }
    lb=${cand[0]%% *}; lv=${cand[0]#* }
    [ "$lb" = "$b" ] || { echo "tuning.sh: pllmeasure reach chose band $lb, the late rows band $b" >&2; exit 1; }
    # the preset vd of the rows either side of lv, by measured vd, and whether each is late
    pair=$(awk -v b="$b" 'FILENAME == ARGV[1] { if ($1 == b) late[sprintf("%.6f", $5)] = 1; next }
        $1 == b { print $2, $5, (sprintf("%.6f", $5) in late) }' "$out/late_rows.tsv" "$out/rows.tsv" | sort -g |
      awk -v v="$lv" '{ vd[NR] = $1; set[NR] = $2; lt[NR] = $3 }
        END { for (i = 1; i < NR; i++) if (vd[i] <= v && v <= vd[i + 1]) {
                if (!lt[i]) print set[i]; if (!lt[i + 1]) print set[i + 1]; found = 1; break }
              if (!found) exit 1 }') ||
      { echo "tuning.sh: band $b: lock vd $lv lies outside its rows ($out/rows.tsv)" >&2; exit 1; }
    new=()
    for v in $pair; do new+=("$v"); done
    [ "${#new[@]}" -gt 0 ] || break
    k=$((k + 1))
    [ "$k" -le 3 ] || { echo "tuning.sh: band $b: the lock point left the late rows three times" >&2; exit 1; }
    run "late$b-$k" "$b" rows="$(mask "${new[@]}")" "${w_late[@]}"; late+=("late$b-$k")
  done
  # and a row at the lock point itself, counted late (preset at lv less the late rows'
  # offset): over rows 0.14-0.21 V apart the table's straight line misses the bent curve by
  # up to 1 MHz (ss_hot, band 3 between +0.28 and +0.49 V: settled_error_mhz +1.17 without
  # it); none when lv lies within 20 mV of a late row (at most about 0.4 MHz there, and a
  # shorter segment would make Kv a difference of nearly equal counts)
  if awk -v v="$lv" -v b="$b" '$1 == b { d = $2 - v; if (d * d < 4e-4) near = 1 } END { exit !near }' \
       "$out/late_rows.tsv"; then
    return 0
  fi
  local pre
  pre=$(awk -v v="$lv" -v b="$b" '$1 == b { s += $2 - $5; n++ } END { if (!n) exit 1; printf "%.5f", v - s / n }' \
    "$out/late_rows.tsv") || { echo "tuning.sh: band $b has no late rows" >&2; exit 1; }
  run "late$b-at" "$b" vdmax=0 vdpt="$pre" "${w_late[@]}" "${w_settled[@]+"${w_settled[@]}"}"; late+=("late$b-at")
  table
}
lock() {  # lock: pllmeasure lock on the table; sets lb (band) and lv (vd)
  table
  "$meas" lock "$out/tuning.tsv" > "$out/lock.txt" || return 1
  lb=$(fig lock_band "$out/lock.txt")
  lv=$(fig lock_vd "$out/lock.txt")
}
cm() {  # cm BAND: the common-mode points of BAND at vd = 0 (each a run of its own, as before;
        # counted at osc_tune.sp's own 8-11.6 ns)
  run "cm_lo$1" "$1" dvcm=-0.05 vdmax=0
  run "cm_hi$1" "$1" dvcm=0.05 vdmax=0
  cmband=$1
}
# reach: pllmeasure reach on the table so far (its common-mode rows left out by vcm):
# "band vd" in cand for each band that reaches 7.5 GHz, nearest vd = 0 first; OUTDIR/reach.txt
# keeps its figures (the secant estimates of the bands that fall short among them)
reach() {
  table
  "$meas" reach "$out/tuning.tsv" > "$out/reach.txt" ||
    { echo "tuning.sh: pllmeasure reach failed on $out/tuning.tsv" >&2; exit 1; }
  mapfile -t cand < <(awk '$1 == "reach_band" { b = $3 } $1 == "reach_vd" { print b, $3 }' "$out/reach.txt")
}
has() { local r; for r in "${runs[@]}"; do [ "$r" = "$1" ] && return 0; done; return 1; }
f0of() {  # f0of BAND: the band's vd = 0 frequency (Hz) from its mid run
  awk '$2 + 0 == 0 { print $4; exit }' "$out/mid$1/tune.tsv"
}
mask() {  # mask VD...: osc_tune.sp's rows= mask of these rows of the nine
  local v m=0 i
  for v in "$@"; do
    for i in "${!grid[@]}"; do
      awk -v a="$v" -v b="${grid[$i]}" 'BEGIN { exit !(a - b < 1e-9 && b - a < 1e-9) }' && m=$((m | (1 << i)))
    done
  done
  echo "$m"
}

if [ "$mode" = all ]; then
  # 1. every band's ends
  run ends 0 bands=8 rows=257 "${w_end[@]}"; runs+=(ends)
  reach
  [ "${#cand[@]}" -gt 0 ] || { echo "tuning.sh: no band reaches 7.5 GHz within vd = +/-0.7 V" >&2; exit 1; }
  # 2. vd = 0 of the bands whose ends reach 7.5 GHz within 0.1 V of the nearest (a near
  #    tie: a band's ends and vd = 0 misjudge where it reaches a frequency by up to 0.065 V
  #    against its five rows at the three corners, the ends alone by up to 0.1 V), then the
  #    nearest band with its nine rows and its neighbours' vd = 0 (the model's band steps
  #    around the lock band, and the band search's counts at vd = 0); once it has them, any
  #    other band within 0.1 V of its |vd| (0.15 V by its ends alone) gets the same, and
  #    the choice is made again
  mids=" "; dense=" "
  need_mid() {  # need_mid B...: vd = 0 of these bands (0..7) that have none yet, one run
    local b todo=()
    for b in "$@"; do
      [ "$b" -ge 0 ] && [ "$b" -le 7 ] || continue
      [[ $mids == *" $b "* ]] && continue
      todo+=("$b"); mids="$mids$b "
    done
    [ "${#todo[@]}" -gt 0 ] || return 0
    # consecutive bands in one run (osc_tune.sp's bands=), else a run each
    if [ $((todo[-1] - todo[0] + 1)) -eq "${#todo[@]}" ]; then
      run "mid${todo[0]}-${todo[-1]}" "${todo[0]}" bands="${#todo[@]}" rows=16 "${w_row[@]}"
      runs+=("mid${todo[0]}-${todo[-1]}")
    else
      for b in "${todo[@]}"; do run "mid$b" "$b" rows=16 "${w_row[@]}"; runs+=("mid$b"); done
    fi
  }
  l0=${cand[0]#* }
  near=()
  for c in "${cand[@]}"; do
    awk -v v="${c#* }" -v l="$l0" 'BEGIN { v = v < 0 ? -v : v; l = l < 0 ? -l : l; exit !(v < l + 0.1) }' &&
      near+=("${c%% *}")
  done
  mapfile -t near < <(printf '%s\n' "${near[@]}" | sort -n)
  need_mid "${near[@]}"
  while :; do
    reach
    [ "${#cand[@]}" -gt 0 ] || { echo "tuning.sh: no band reaches 7.5 GHz" >&2; exit 1; }
    lb=${cand[0]%% *}; lv=${cand[0]#* }
    # the nearest band first; once it has its nine rows, any other band within 0.1 V of it
    todo=""
    if [[ $dense != *" $lb "* ]]; then
      todo=$lb
    else
      for c in "${cand[@]}"; do
        b=${c%% *}; v=${c#* }
        [[ $dense == *" $b "* ]] && continue
        m=0.15; [[ $mids == *" $b "* ]] && m=0.1   # the ends alone misjudge by up to 0.1 V
        awk -v v="$v" -v l="$lv" -v m="$m" 'BEGIN { v = v < 0 ? -v : v; l = l < 0 ? -l : l; exit !(v < l + m) }' &&
          todo="$todo $b"
      done
    fi
    [ -n "$todo" ] || break
    for b in $todo; do
      need_mid $((b - 1)) "$b" $((b + 1))
      run "dense$b" "$b" rows=238 "${w_row[@]}"; runs+=("dense$b"); dense="$dense$b "
    done
  done
  # 3. the lock band's rows either side of its lock point counted late, then its
  #    common-mode points, pllmeasure's lock point, the pushing
  late "$lb"
  cm "$lb"
  lock || { echo "tuning.sh: pllmeasure lock failed" >&2; exit 1; }
  [ "$lb" = "$cmband" ] || { echo "tuning.sh: pllmeasure chose band $lb, the rows band $cmband" >&2; exit 1; }
else
  if [ -n "$kept" ]; then
    # kv with the corner's kept table (the spur's mismatch samples): its lock band, no walk,
    # and its lock vd as the first estimate of this sample's
    "$meas" lock "$kept" > "$out/kept_lock.txt" || { echo "tuning.sh: pllmeasure lock failed on $kept" >&2; exit 1; }
    b=$(fig lock_band "$out/kept_lock.txt"); lv0=$(fig lock_vd "$out/kept_lock.txt")
    run "mid$b" "$b" rows=16 "${w_row[@]}"
  else
    # kv: the band by the vd = 0 points, from band 3 towards 7.5 GHz while nearer
    run mid3 3 rows=16 "${w_row[@]}"; walked=" 3 "
    b=3; fb=$(f0of 3)
    for _ in 1 2 3; do
      nb=$(awk -v f="$fb" -v t="$target" -v b="$b" 'BEGIN { print (f > t) ? b + 1 : b - 1 }')
      [ "$nb" -ge 0 ] && [ "$nb" -le 7 ] || break
      # (a band already run is not run again: from band 4 below 7.5 GHz back to band 3)
      [[ $walked == *" $nb "* ]] || { run "mid$nb" "$nb" rows=16 "${w_row[@]}"; walked="$walked$nb "; }
      fn=$(f0of "$nb")
      awk -v a="$fn" -v b="$fb" -v t="$target" 'BEGIN { a -= t; b -= t; exit !((a < 0 ? -a : a) < (b < 0 ? -b : b)) }' || break
      b=$nb; fb=$fn
    done
  fi
  lb=$b; runs+=("mid$lb")
  cm "$lb"
  fb=$(f0of "$lb")
  # the rows either side of the lock point (first at the kept table's lock vd, or at an
  # estimate at 250 MHz/V from vd = 0; then at pllmeasure lock's from the rows, or while
  # they fall short of 7.5 GHz at pllmeasure reach's secant estimate); more rows until the
  # lock point lies between two rows
  lv=${lv0:-$(awk -v f="$fb" -v t="$target" 'BEGIN { printf "%.5f", (t - f) / 250e6 }')}
  extra=0
  have=" 0 "; k=0; ok=0
  while :; do
    # the rows wanted: the two of the nine either side of lv, and extra more each side (lv
    # by the lines' measured vd, the nine by their presets: lv less the band's offset)
    table
    lvs=$(awk -v v="$lv" -v o="$(offset "$lb")" 'BEGIN { printf "%.5f", v - o }')
    mapfile -t want < <(awk -v v="$lvs" -v e="$extra" -v g="${grid[*]}" 'BEGIN {
        n = split(g, r, " "); if (v < r[1]) v = r[1]; if (v > r[n]) v = r[n]
        for (i = 1; i < n && !(v >= r[i] && v <= r[i + 1]); i++) ;
        lo = i - e; hi = i + 1 + e; if (lo < 1) lo = 1; if (hi > n) hi = n
        for (j = lo; j <= hi; j++) print r[j] }')
    new=()
    for v in "${want[@]}"; do [[ $have == *" $v "* ]] || new+=("$v"); done
    [ "${#new[@]}" -gt 0 ] || break
    k=$((k + 1))
    [ "$k" -le 4 ] || break
    run "rows$lb-$k" "$lb" rows="$(mask "${new[@]}")" "${w_row[@]}"; runs+=("rows$lb-$k")
    for v in "${new[@]}"; do have="$have$v "; done
    reach
    if [ "${#cand[@]}" -gt 0 ]; then
      ok=1
      lock || { echo "tuning.sh: pllmeasure lock failed on $out/tuning.tsv" >&2; exit 1; }
      [ "$lb" = "$cmband" ] || { echo "tuning.sh: pllmeasure chose band $lb, the rows band $cmband" >&2; exit 1; }
    else
      # the rows so far do not reach 7.5 GHz: the next estimate by the secant of the two
      # outermost rows on the side that falls short (pllmeasure reach)
      ok=0
      lv=$(awk -v b="$lb" '$1 == "short_band" { s = $3 } $1 == "estimate_vd" && s == b { v = $3; n++ }
          END { if (n != 1) exit 1; print v }' "$out/reach.txt") ||
        { echo "tuning.sh: band $lb: no estimate of its lock point ($out/reach.txt)" >&2; exit 1; }
    fi
  done
  [ "$ok" = 1 ] || { echo "tuning.sh: band $lb reaches no 7.5 GHz within vd = +/-0.7 V ($out/tuning.tsv)" >&2; exit 1; }
  # kv keeps the early counts (Kv and Kcm for the spur alone)
fi
cp "$out/lock.txt" "$out/lock_figures.txt"
# cm_lo, cm_hi: the lock band's common-mode runs under their plain names
ln -sfn "cm_lo$cmband" "$out/cm_lo"
ln -sfn "cm_hi$cmband" "$out/cm_hi"

# Figures of the tank (swing, bench supply current) over every point, and the pushing.
awk 'NR>1 { if(min==""||$4<min) min=$4; if($4>max) max=$4; s+=$5; c++ }
  END{ printf "amp_diff_min_v = %.3f\namp_diff_max_v = %.3f\nivdd_ma = %.3f\n", min, max, s/c*1e3 }' "$out/osc.tsv" > "$out/figures.txt"
if [ "$mode" = all ]; then
  # Supply pushing at the lock point: df/dVDD over vdd -/+ 30 mV with vd and band held
  # and the lines' common mode at VDD/2 (as the pump holds them at vcmc); as a share of
  # Kv at the lock point (pllmeasure's, per volt of vd).
  run push "$lb" push=1 vdpt="$lv"   # osc_tune.sp's own 8-11.6 ns
  cp "$out/push/push.tsv" "$out/push.tsv"
  kv=$(fig kv_mhz_per_v "$out/lock.txt")
  awk -v kv="$kv" 'NR == 1 { v1 = $3; f1 = $4 } NR == 2 { v2 = $3; f2 = $4 }
    END { if (NR != 2 || v2 <= v1 || f1 <= 0 || f2 <= 0 || kv == 0) exit 1
          p = (f2 - f1) / (v2 - v1) / 1e6
          printf "pushing_mhz_per_v = %.3f\npushing_over_kv_pct = %.2f\n", p, 100 * p / kv }' \
    "$out/push.tsv" >> "$out/figures.txt" || { echo "tuning.sh: pushing points unusable" >&2; exit 1; }
fi
exit 0
