#!/usr/bin/env bash
# tuning.sh OUTDIR [CORNER [lock]]: the oscillator's tuning table at one corner.
#
# Runs benches/osc_tune.sp through benches/run_deck for every band (0..7) at
# control common mode vdd/2 and vd = 0.7 V * (-1 -0.7 -0.4 -0.2 0 0.2 0.4 0.7 1),
# then the band nearest 7.5 GHz at vd = 0 with the common mode 50 mV above and
# below vdd/2 (common-mode gain Kcm).  With "lock" it runs only the lock band
# near vd = 0 (vd = 0.35 V * the same list, half a band either way; the band is
# found from band 3 by steps of one) and its common-mode points.
# Writes OUTDIR/tuning.tsv (header: band vd vcm f_hz), OUTDIR/osc.tsv
# (band vd vcm amp_v ivdd_a) and OUTDIR/figures.txt (this script's own reading
# of the table; benches/blocks.sh takes the figures from pllmeasure).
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
    run lock$bc "$bc" 0 0.35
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

# Figures.  Overlap of bands b and b+1 (b+1 is lower): f_b+1(+0.7) - f_b(-0.7),
# as a share of the larger of the two bands' spans over vd = +/-0.7 V.  The lock
# point is where the band nearest 7.5 GHz crosses 7.5 GHz (linear between points).
awk -v bc="$bc" '
NR==1 {next}
NR==2 {vcm0=$3}
$3==vcm0 { n[$1]++; vd[$1,n[$1]]=$2; f[$1,n[$1]]=$4; next }
{ if($3<vcm0) fcl=$4; else fch=$4; dcm=($3>vcm0)?$3-vcm0:vcm0-$3 }
END{
  for(b=0;b<8;b++){ k=n[b]; fl[b]=f[b,1]; fh[b]=f[b,k]; span[b]=fh[b]-fl[b] }
  ov=1e9; stmin=1e30; stmax=0; rmin=1e9
  for(b=0;b<7;b++){ s=(span[b]>span[b+1])?span[b]:span[b+1]
    o=(fh[b+1]-fl[b])/s*100; if(o<ov) ov=o
    st=(fl[b]+fh[b]-fl[b+1]-fh[b+1])/2; if(st<stmin) stmin=st; if(st>stmax) stmax=st
    r=span[b+1]/st; if(span[b]/st<r) r=span[b]/st; if(r<rmin) rmin=r }
  kvs=0; smin=1e30; for(b=0;b<8;b++){ kvs+=span[b]/(vd[b,n[b]]-vd[b,1]); if(span[b]<smin) smin=span[b] }
  # centre band: slope at vd = 0 from its neighbours, lock point and slope there
  k=n[bc]; for(i=1;i<=k;i++) if(vd[bc,i]==0) i0=i
  kv0=(f[bc,i0+1]-f[bc,i0-1])/(vd[bc,i0+1]-vd[bc,i0-1])
  vl="nan"; kvl="nan"
  for(i=1;i<k;i++) if((f[bc,i]-7.5e9)*(f[bc,i+1]-7.5e9)<=0){
    kvl=(f[bc,i+1]-f[bc,i])/(vd[bc,i+1]-vd[bc,i]); vl=vd[bc,i]+(7.5e9-f[bc,i])/kvl }
  kcm=(fch-fcl)/(2*dcm)
  printf "f_low_ghz = %.4f\n", fl[7]/1e9
  printf "f_high_ghz = %.4f\n", fh[0]/1e9
  printf "band_overlap_pct = %.2f\n", ov
  printf "band_step_min_mhz = %.1f\n", stmin/1e6
  printf "band_step_max_mhz = %.1f\n", stmax/1e6
  printf "span_min_mhz = %.1f\n", smin/1e6
  printf "span_over_step_min = %.3f\n", rmin
  printf "kv_avg_mhz_per_v = %.1f\n", kvs/8/1e6
  printf "lock_band = %d\n", bc
  printf "kv0_mhz_per_v = %.1f\n", kv0/1e6
  if(vl!="nan"){ printf "vd_lock_v = %.4f\n", vl; printf "kv_lock_mhz_per_v = %.1f\n", kvl/1e6 }
  else print "tuning.sh: the centre band does not reach 7.5 GHz within its vd range" > "/dev/stderr"
  printf "kcm_mhz_per_v = %.2f\n", kcm/1e6
  printf "kcm_over_kv = %.4f\n", kcm/kv0
}' "$tsv" > "$out/figures.txt"
awk 'NR>1 { if(min==""||$4<min) min=$4; if($4>max) max=$4; s+=$5; c++ }
  END{ printf "amp_diff_min_v = %.3f\namp_diff_max_v = %.3f\nivdd_ma = %.3f\n", min, max, s/c*1e3 }' "$osc" >> "$out/figures.txt"
exit $fail
