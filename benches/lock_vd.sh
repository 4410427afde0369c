#!/usr/bin/env bash
# lock_vd.sh OUTDIR [CORNER [late|early]]: the oscillator's lock point at one corner from single points
# of benches/osc_tune.sp (the oscillator with the real bias, its lines on the loop filter,
# its tank loaded as in pll_top), for the benches that need only where the loop locks (the
# pump bench's middle point), not the whole tuning table. Every vd here is the lines'
# measured mean over the point's count (osc_tune.sp: the tank's start puts charge on the
# lines, so they hold some 25 mV more than their preset at 8-11.6 ns), and the vd printed
# is the one the lines hold, settled, where the band runs at 7.5 GHz:
#   1. the band: from band 3 (the centre), the vd = 0 point of each band towards 7.5 GHz
#      while the next band's vd = 0 point is nearer 7.5 GHz (the band search's rule: the
#      nearer band), at most four bands;
#   2. the vd: two secant steps on single points of that band (osc_tune.sp's own 8-11.6
#      ns), from its vd = 0 point and a first step of (7.5 GHz - f(0)) / 250 MHz/V, each
#      point preset at the vd wanted less the last point's charge offset (measured less
#      preset);
#   3. one point preset at that vd counted late, over 52-60 ns (benches/tuning.sh's late
#      window: the lines and the bridge taps settled to within 0.3 MHz of a 150 ns run),
#      and one secant step from it on the last step's slope: the lock vd.
# Prints lock_band, lock_vd (V of vtp - vtn, the lines' settled mean), kv_mhz_per_v (the
# slope of the last secant step, Kv near the lock point), lock_f_error_mhz (the late
# point's frequency less 7.5 GHz), late_vd (its lines' mean) and points (single-point runs
# made), also into OUTDIR/lock_point.txt (where benches/tuning.sh's lock mode takes the
# band and its vd = 0 point). Exit status non-zero when a run fails, a point does not
# oscillate or the vd leaves +/-0.7 V. Single-threaded, 4 to 6 points of 11.6 ns and one
# of 60 ns (about five times as long): 2.8 / 3.3 / 3.7 minutes at tt / ss_hot / ff_cold
# in the loop bench by signoff sim beside six other runs on 8 cores (18-30 s an early
# point, 88-118 s the late one); 6.1 minutes at tt beside some 30 other ngspice runs; the
# pump bench's own time is in its log. benches/tuning.sh's lock mode takes the late point
# as its table's row at the lock point.
# With a third argument `early` step 3 is left out and the second secant step's vd is
# printed (the count at 8-11.6 ns on the lines' measured vd, which reads the settled
# oscillator about 1 MHz high at tt: osc_tune.sp's header; some 5 mV of vd at 200 MHz/V):
# the pump bench takes it (at tt -41.9 mV early against -38.5 mV late). Its static phase
# error moves about 19 ps per volt of vd between the lock point and +0.7 V at ss_hot (pump
# bench, nominal: +1.82 ps at +0.335 V, -5.03 ps at +0.7 V), so 5 mV moves its figure by
# about 0.1 ps, for about 1.5-2 minutes less a run (at ss_hot the pump bench took 248 s
# with the late point, two samples without it 136 and 149 s, three at once). No late_vd is
# printed then, and lock_f_error_mhz is the last early point's, from which the second
# secant step is taken (not the error at the printed vd, which is not run).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: lock_vd.sh OUTDIR [CORNER [late|early]]}
corner=${2:-tt}
window=${3:-late}
case "$window" in late|early) ;; *) echo "lock_vd.sh: the third argument is late or early, not $window" >&2; exit 2;; esac
mkdir -p "$out"
rm -f "$out/lock_point.txt"
target=7.5e9
w_late=(-p tset=52n -p tend=60n)   # benches/tuning.sh's w_late
point() {  # point BAND VD [late]: prints "f vd" (Hz; the lines' measured vd) of one osc_tune.sp
           # point preset at VD (in OUTDIR/bBAND_VD, or lateBAND_VD)
  local d=$out/b$1_$2 w=()
  [ "${3:-}" = late ] && { d=$out/late$1_$2; w=("${w_late[@]}"); }
  "$here/run_deck" "$here/osc_tune.sp" -c "$corner" -o "$d" -p band="$1" -p vdmax=0 -p vdpt="$2" "${w[@]}" ||
    { echo "lock_vd.sh: the point of band $1 at vd $2 failed" >&2; exit 1; }
  local fv
  fv=$(awk '/^tune / && NF == 9 { p = $5 " " $6 } END { print p }' "$d/osc_tune.log")
  awk -v f="${fv% *}" 'BEGIN { exit !(f + 0 > 1e9) }' ||
    { echo "lock_vd.sh: band $1 at vd $2 does not oscillate or has no lines' mean ($d)" >&2; exit 1; }
  echo "$fv"
}
far() {  # far F: |F - target|
  awk -v f="$1" -v t="$target" 'BEGIN { d = f - t; print (d < 0 ? -d : d) }'
}
inside() {  # inside VD: fails when VD leaves +/-0.7 V
  awk -v v="$1" 'BEGIN { exit !(v >= -0.7 && v <= 0.7) }' ||
    { echo "lock_vd.sh: band $band needs vd = $1 V, outside +/-0.7 V" >&2; exit 1; }
}

# 1. the band
band=3
p0=$(point "$band" 0); f0=${p0% *}
declare -A seen=([$band]=$p0)   # vd = 0 points run, by band (none is run twice)
for _ in 1 2 3; do
  next=$(awk -v f="$f0" -v t="$target" -v b="$band" 'BEGIN { print (f > t) ? b + 1 : b - 1 }')
  [ "$next" -ge 0 ] && [ "$next" -le 7 ] || break
  pn=${seen[$next]:-}
  [ -n "$pn" ] || { pn=$(point "$next" 0); seen[$next]=$pn; }
  if awk -v a="$(far "${pn% *}")" -v b="$(far "$f0")" 'BEGIN { exit !(a < b) }'; then
    band=$next; p0=$pn; f0=${pn% *}
  else
    break
  fi
done

# 2. two secant steps on the lines' measured vd, from (vd(0), f(0))
fa=$f0; va=${p0#* }; off=$va      # off: the last point's measured vd less its preset
vb=$(awk -v v="$va" -v f="$fa" -v t="$target" 'BEGIN { printf "%.5f", v + (t - f) / 250e6 }')
for _ in 1 2; do
  inside "$vb"
  pre=$(awk -v v="$vb" -v o="$off" 'BEGIN { printf "%.5f", v - o }')
  inside "$pre"
  pb=$(point "$band" "$pre"); fb=${pb% *}; vm=${pb#* }
  off=$(awk -v m="$vm" -v p="$pre" 'BEGIN { printf "%.6f", m - p }')
  vc=$(awk -v va="$va" -v fa="$fa" -v vb="$vm" -v fb="$fb" -v t="$target" \
    'BEGIN { if (fb == fa || vb == va) exit 1; printf "%.5f", vb + (t - fb) * (vb - va) / (fb - fa) }') ||
    { echo "lock_vd.sh: the secant step has no slope (band $band)" >&2; exit 1; }
  kv=$(awk -v va="$va" -v fa="$fa" -v vb="$vm" -v fb="$fb" 'BEGIN { printf "%.3f", (fb - fa) / (vb - va) / 1e6 }')
  va=$vm; fa=$fb; vb=$vc
done

# 3. the late point, preset at the early lock vd, and one step on the slope kv (early: the
#    early lock vd itself)
inside "$vb"
if [ "$window" = late ]; then
  pl=$(point "$band" "$vb" late); fl=${pl% *}; vl=${pl#* }
  lock=$(awk -v v="$vl" -v f="$fl" -v k="$kv" -v t="$target" 'BEGIN { printf "%.5f", v + (t - f) / (k * 1e6) }')
else
  fl=$fa; vl=$va; lock=$vb
fi
inside "$lock"
{
  echo "lock_band = $band"
  echo "lock_vd = $lock"
  echo "kv_mhz_per_v = $kv"
  echo "lock_f_error_mhz = $(awk -v f="$fl" -v t="$target" 'BEGIN { printf "%.3f", (f - t) / 1e6 }')"
  echo "lock_window = $window"
  if [ "$window" = late ]; then echo "late_vd = $(awk -v v="$vl" 'BEGIN { printf "%.5f", v }')"; fi
  echo "points = $(ls -d "$out"/b*_* "$out"/late*_* 2>/dev/null | wc -l)"
} > "$out/lock_point.txt"
cat "$out/lock_point.txt"
