#!/usr/bin/env bash
# lock_vd.sh OUTDIR [CORNER]: the oscillator's lock point at one corner from single points
# of benches/osc_tune.sp (the oscillator with the real bias, its lines on the loop filter,
# its tank loaded as in pll_top), for the benches that need only where the loop locks (the
# pump bench's middle point), not the whole tuning table:
#   1. the band: from band 3 (the centre), the vd = 0 point of each band towards 7.5 GHz
#      while the next band's vd = 0 point is nearer 7.5 GHz (the band search's rule: the
#      nearer band), at most four bands;
#   2. the vd: two secant steps on single points of that band, from vd = 0 and a first
#      step of (7.5 GHz - f(0)) / 250 MHz/V; the second step's vd is printed, within about
#      1 mV of the table's lock vd (the curve is smooth over such a step).
# Prints lock_band, lock_vd (V of vtp - vtn), kv_mhz_per_v (the slope of the last secant
# step, Kv near the lock point), lock_f_error_mhz (the last point's frequency less 7.5 GHz)
# and points (single-point runs made), also into OUTDIR/lock_point.txt (where
# benches/tuning.sh's lock mode takes the band and its vd = 0 point). Exit status non-zero
# when a run fails, a point does not oscillate or the vd leaves +/-0.7 V. About 1-2
# minutes at tt single-threaded (4 to 6 single points, 8-11.6 ns each, osc_tune.sp's own
# window, the loop's count).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: lock_vd.sh OUTDIR [CORNER]}
corner=${2:-tt}
mkdir -p "$out"
rm -f "$out/lock_point.txt"
target=7.5e9
point() {  # point BAND VD: prints the frequency (Hz) of one osc_tune.sp point (in OUTDIR/bBAND_VD)
  local d=$out/b$1_$2
  "$here/run_deck" "$here/osc_tune.sp" -c "$corner" -o "$d" -p band="$1" -p vdmax=0 -p vdpt="$2" ||
    { echo "lock_vd.sh: the point of band $1 at vd $2 failed" >&2; exit 1; }
  local f
  f=$(awk '/^tune / { print $5 }' "$d/osc_tune.log" | tail -n 1)
  awk -v f="$f" 'BEGIN { exit !(f + 0 > 1e9) }' ||
    { echo "lock_vd.sh: band $1 at vd $2 does not oscillate ($d)" >&2; exit 1; }
  echo "$f"
}
far() {  # far F: |F - target|
  awk -v f="$1" -v t="$target" 'BEGIN { d = f - t; print (d < 0 ? -d : d) }'
}

# 1. the band
band=3
f0=$(point "$band" 0)
declare -A seen=([$band]=$f0)   # vd = 0 points run, by band (none is run twice)
for _ in 1 2 3; do
  next=$(awk -v f="$f0" -v t="$target" -v b="$band" 'BEGIN { print (f > t) ? b + 1 : b - 1 }')
  [ "$next" -ge 0 ] && [ "$next" -le 7 ] || break
  fn=${seen[$next]:-}
  [ -n "$fn" ] || { fn=$(point "$next" 0); seen[$next]=$fn; }
  if awk -v a="$(far "$fn")" -v b="$(far "$f0")" 'BEGIN { exit !(a < b) }'; then
    band=$next; f0=$fn
  else
    break
  fi
done

# 2. the vd: two secant steps from (0, f0)
va=0; fa=$f0
vb=$(awk -v f="$fa" -v t="$target" 'BEGIN { printf "%.5f", (t - f) / 250e6 }')
for _ in 1 2; do
  awk -v v="$vb" 'BEGIN { exit !(v >= -0.7 && v <= 0.7) }' ||
    { echo "lock_vd.sh: band $band needs vd = $vb V, outside +/-0.7 V" >&2; exit 1; }
  fb=$(point "$band" "$vb")
  vc=$(awk -v va="$va" -v fa="$fa" -v vb="$vb" -v fb="$fb" -v t="$target" \
    'BEGIN { if (fb == fa) exit 1; printf "%.5f", vb + (t - fb) * (vb - va) / (fb - fa) }') ||
    { echo "lock_vd.sh: the secant step has no slope (band $band)" >&2; exit 1; }
  kv=$(awk -v va="$va" -v fa="$fa" -v vb="$vb" -v fb="$fb" 'BEGIN { printf "%.3f", (fb - fa) / (vb - va) / 1e6 }')
  va=$vb; fa=$fb; vb=$vc
done
awk -v v="$vb" 'BEGIN { exit !(v >= -0.7 && v <= 0.7) }' ||
  { echo "lock_vd.sh: band $band needs vd = $vb V, outside +/-0.7 V" >&2; exit 1; }
{
  echo "lock_band = $band"
  echo "lock_vd = $vb"
  echo "kv_mhz_per_v = $kv"
  echo "lock_f_error_mhz = $(awk -v f="$fa" -v t="$target" 'BEGIN { printf "%.3f", (f - t) / 1e6 }')"
  echo "points = $(ls -d "$out"/b*_* | wc -l)"
} > "$out/lock_point.txt"
cat "$out/lock_point.txt"
