#!/usr/bin/env bash
# loop_behav.sh OUTDIR [-c CORNER] [NAME=VALUE]...
#
# Runs benches/loop_behav.sp (the loop with behavioural oscillator and dividers) through
# benches/run_deck in OUTDIR. NAME=VALUE pairs replace the defaults below.
#   tuning=DIR   fit the oscillator to DIR/tuning.tsv and DIR/osc.tsv (benches/tuning.sh
#                at the same corner): the lock band is the band whose vd = 0 point is
#                nearest 7.5 GHz; through its three points nearest the 7.5 GHz crossing
#                (at the control common mode of the first row) a parabola gives vd0
#                (f = 7.5 GHz), kv (slope there) and kv2 (half the curvature); kcm comes
#                from the same band's two common-mode points at vd = 0 when present, amp
#                from its point nearest vd0. f0 is then 7.5 GHz.
#   divchain=LOG fit the divider to benches/div_chain.sp's log at the same corner:
#                tdel = chain_delay_ps, tedge = fb_rise_ps * 4/3 (20-80 % to 10-90 %).
#   Values given as NAME=VALUE win over fitted ones.
# Blocks not yet in cells/ (refbuf, pfd, cp, lf) get their stand-ins from
# benches/behav/standin_*.spice, listed in OUTDIR/standins.spice and named on stderr.
# Prints the parameters used (param NAME = VALUE), the deck's figures (name = number),
# then run_s (ngspice's wall time) and run_s_per_us (per microsecond of simulated loop).
# Exit status non-zero when the run, a fit or any of the deck's edge measures failed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -ge 1 ] || { echo "usage: loop_behav.sh OUTDIR [-c CORNER] [NAME=VALUE]..." >&2; exit 2; }
out=$1; shift
mkdir -p "$out"; out=$(cd "$out" && pwd)
corner=tt
declare -A p=(
  [f0]=7.5e9 [kv]=200e6 [kcm]=0 [kv2]=0 [vd0]=0 [amp]=0.8
  [tdel]=200p [tedge]=40p
  [dt_ps]=340 [ncyc]=200 [wstep]=5p
)
declare -A given=()
tuning=""; divchain=""
while [ $# -gt 0 ]; do
  case "$1" in
    -c) corner=$2; shift 2;;
    tuning=*) tuning=${1#*=}; shift;;
    divchain=*) divchain=${1#*=}; shift;;
    *=*) k=${1%%=*}; [ -n "${p[$k]+x}" ] || { echo "loop_behav.sh: unknown parameter $k" >&2; exit 2; }
         p[$k]=${1#*=}; given[$k]=1; shift;;
    *) echo "loop_behav.sh: bad argument $1" >&2; exit 2;;
  esac
done

setfit() {  # setfit NAME VALUE: a fitted value, unless given on the command line
  [ -n "${given[$1]+x}" ] || p[$1]=$2
}
if [ -n "$tuning" ]; then
  [ -f "$tuning/tuning.tsv" ] && [ -f "$tuning/osc.tsv" ] || {
    echo "loop_behav.sh: no tuning.tsv and osc.tsv in $tuning" >&2; exit 1; }
  fit=$(awk -v ft=7.5e9 '
    FNR==1 { next }
    FILENAME ~ /tuning.tsv$/ {
      if (vcm0 == "") vcm0 = $3
      if ($3 == vcm0) { n[$1]++; vd[$1, n[$1]] = $2; f[$1, n[$1]] = $4
                        if ($2 == 0) { d = $4 - ft; if (d < 0) d = -d
                                       if (best == "" || d < best) { best = d; bc = $1 } } }
      else if ($2 == 0) { cm[$1, ++ncm[$1]] = $3; fcm[$1, ncm[$1]] = $4 }
      next }
    { oa[++no] = $1; ov[no] = $2; oc[no] = $3; oamp[no] = $4 }
    END {
      if (bc == "") { print "err no band with a vd = 0 point"; exit }
      k = n[bc]
      # sort the lock band by vd (insertion sort)
      for (i = 2; i <= k; i++) for (j = i; j > 1 && vd[bc, j-1] > vd[bc, j]; j--) {
        t = vd[bc, j]; vd[bc, j] = vd[bc, j-1]; vd[bc, j-1] = t
        t = f[bc, j];  f[bc, j]  = f[bc, j-1];  f[bc, j-1]  = t }
      i0 = 0
      for (i = 1; i < k; i++) if ((f[bc, i] - ft)*(f[bc, i+1] - ft) <= 0) { i0 = i; break }
      if (i0 == 0 || k < 3) { print "err band " bc " does not cross 7.5 GHz"; exit }
      a = i0 - 1; if (a < 1) a = 1; if (a + 2 > k) a = k - 2
      # the third point: the neighbour nearer the crossing
      if (i0 - 1 >= 1 && i0 + 2 <= k) {
        dl = vd[bc, i0] - vd[bc, i0-1]; dr = vd[bc, i0+2] - vd[bc, i0+1]
        a = (dl <= dr) ? i0 - 1 : i0 }
      x1 = vd[bc, a]; x2 = vd[bc, a+1]; x3 = vd[bc, a+2]
      y1 = f[bc, a];  y2 = f[bc, a+1];  y3 = f[bc, a+2]
      # parabola y = c0 + c1*x + c2*x^2 through the three points
      c2 = ((y3 - y1)/(x3 - x1) - (y2 - y1)/(x2 - x1))/(x3 - x2)
      c1 = (y2 - y1)/(x2 - x1) - c2*(x1 + x2)
      c0 = y1 - c1*x1 - c2*x1*x1
      # vd0: Newton from the linear crossing inside [vd_i0, vd_i0+1]
      x = vd[bc, i0] + (ft - f[bc, i0])*(vd[bc, i0+1] - vd[bc, i0])/(f[bc, i0+1] - f[bc, i0])
      for (it = 0; it < 20; it++) x -= (c0 + c1*x + c2*x*x - ft)/(c1 + 2*c2*x)
      kv = c1 + 2*c2*x
      kcm = 0; if (ncm[bc] >= 2 && cm[bc, 2] != cm[bc, 1])
        kcm = (fcm[bc, 2] - fcm[bc, 1])/(cm[bc, 2] - cm[bc, 1])
      amp = ""; bd = ""
      for (i = 1; i <= no; i++) if (oa[i] == bc && oc[i] == vcm0) {
        d = ov[i] - x; if (d < 0) d = -d; if (bd == "" || d < bd) { bd = d; amp = oamp[i] } }
      if (amp == "") { print "err no swing for band " bc; exit }
      printf "band %d\nvd0 %.5f\nkv %.5e\nkv2 %.5e\nkcm %.5e\namp %.4f\n", bc, x, kv, c2, kcm, amp
    }' "$tuning/tuning.tsv" "$tuning/osc.tsv")
  if grep -q '^err' <<<"$fit"; then echo "loop_behav.sh: tuning fit: ${fit#err }" >&2; exit 1; fi
  while read -r k v; do
    case "$k" in band) echo "fit lock_band = $v";; *) setfit "$k" "$v";; esac
  done <<<"$fit"
  setfit f0 7.5e9
fi
if [ -n "$divchain" ]; then
  [ -f "$divchain" ] || { echo "loop_behav.sh: no divider log $divchain" >&2; exit 1; }
  dl=$(awk '$1 == "chain_delay_ps" && $2 == "=" {print $3}' "$divchain" | tail -1)
  fr=$(awk '$1 == "fb_rise_ps" && $2 == "=" {print $3}' "$divchain" | tail -1)
  awk -v a="$dl" -v b="$fr" 'BEGIN { exit !(a + 0 > 0 && b + 0 > 0) }' || {
    echo "loop_behav.sh: no chain_delay_ps or fb_rise_ps in $divchain" >&2; exit 1; }
  setfit tdel "$(awk -v a="$dl" 'BEGIN { printf "%.2fp", a }')"
  setfit tedge "$(awk -v b="$fr" 'BEGIN { printf "%.2fp", b*4/3 }')"
fi

{
  echo "* stand-ins for blocks not yet in cells/ (loop_behav.sh)"
  for c in refbuf pfd cp lf; do
    if [ ! -f "$root/cells/$c.spice" ]; then
      echo "loop_behav.sh: $c is a stand-in (benches/behav/standin_$c.spice)" >&2
      cat "$root/benches/behav/standin_$c.spice"; echo
    fi
  done
} > "$out/standins.spice"
args=()
for k in $(printf '%s\n' "${!p[@]}" | sort); do
  echo "param $k = ${p[$k]}"
  args+=(-p "$k=${p[$k]}")
done
t0=$(date +%s.%N)
"$root/benches/run_deck" "$root/benches/loop_behav.sp" -c "$corner" -o "$out" "${args[@]}"
t1=$(date +%s.%N)
log=$out/loop_behav.log
grep -E '^[a-z_0-9]+ = ' "$log"
grep -q '^edges_ok = 1$' "$log" || { echo "loop_behav.sh: edge measures failed; see $log" >&2; exit 1; }
awk -v a="$t0" -v b="$t1" -v f="$log" 'BEGIN {
  while ((getline l < f) > 0) if (l ~ /^sim_us = /) { split(l, w, " = "); us = w[2] }
  if (us <= 0) { print "loop_behav.sh: no sim_us in the log" > "/dev/stderr"; exit 1 }
  printf "run_s = %.1f\nrun_s_per_us = %.1f\n", b - a, (b - a)/us }'
