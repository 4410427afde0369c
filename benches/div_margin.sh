#!/usr/bin/env bash
# div_margin.sh OUTDIR [CORNER [AMP [FHIGH]]]: the feedback chain's highest input frequency
# that still divides by exactly 30 (benches/div_margin.sp: CML /2, cml2cmos, TSPC /15 with
# pll_top's loads, the real bias, a sine of the tank's swing AMP a side through 50 ohm).
#   1. 7.5 GHz: the chain must divide by 30 there (its duty and power are printed);
#   2. 11 GHz: if it divides there too, 11 GHz is printed as the figure (a lower bound);
#   3. bisection between the highest frequency that divided and the lowest that did not:
#      four steps (219 MHz at the end, 2.6 to 2.9 % of the corners' highest tuning
#      frequency), and more while the two still lie either side of the row's limit,
#      1.05 x FHIGH (Hz, the corner's f_high; the blocks bench gives it), so that the row
#      div_margin_pct >= 5 % is decided by a run on each side, never by the step;
#      div_fmax_ghz is the highest that divided.
# A chain that fails at 7.5 GHz is bisected between 6 and 7.5 GHz instead. Limits are by
# count (at most ten runs), never by time. Exit status non-zero when a run fails to
# simulate. Prints div_fmax_ghz, div_duty_pct (ck3g75 at 7.5 GHz), div2_power_mw and
# cml2cmos_power_mw (at 7.5 GHz). Two runs at tt and ff_cold (11 GHz divides), six at
# ss_hot: about 35 s a run on a loaded machine, single-threaded.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: div_margin.sh OUTDIR [CORNER [AMP [FHIGH]]]}
corner=${2:-tt}
amp=${3:-0.53}
fhigh=${4:-0}
mkdir -p "$out"
bench_name=div_margin
source "$(dirname "${BASH_SOURCE[0]}")/figs.sh"   # fig, show

n=0
divides() {  # divides FIN: 0 when the chain divides by exactly 30 at FIN (Hz)
  n=$((n + 1))
  local d=$out/run$n
  "$here/run_deck" "$here/div_margin.sp" -c "$corner" -o "$d" -p fin="$1" -p amp="$amp" ||
    { echo "div_margin: run at $1 Hz failed to simulate" >&2; exit 1; }
  local ok
  ok=$(fig div30_ok "$d/div_margin.log") || { echo "div_margin: run at $1 Hz printed no div30_ok" >&2; exit 1; }
  echo "div_margin: fin = $1 Hz: div30_ok = $ok ($(fig div_ratio_1 "$d/div_margin.log"), $(fig div_ratio_2 "$d/div_margin.log"))" >&2
  awk -v v="$ok" 'BEGIN { exit !(v == 1) }'
}

if divides 7.5e9; then
  d=$out/run1
  show div_duty_pct ck_duty_pct "$d/div_margin.log"
  show div2_power_mw div2_power_mw "$d/div_margin.log"
  show cml2cmos_power_mw cml2cmos_power_mw "$d/div_margin.log"
  lo=7.5e9; hi=11e9
  if divides "$hi"; then lo=$hi; fi
else
  echo "div_margin: the chain does not divide by 30 at 7.5 GHz" >&2
  lo=6e9; hi=7.5e9
  divides "$lo" || lo=0
fi
if [ "$lo" != "$hi" ] && [ "$lo" != 0 ]; then
  # the row's limit: while lo < 1.05 fhigh < hi the bracket does not decide the row
  limit=$(awk -v f="$fhigh" 'BEGIN { printf "%.6e", 1.05 * f }')
  for step in 1 2 3 4 5 6 7 8; do
    if [ "$step" -gt 4 ]; then
      awk -v a="$lo" -v b="$hi" -v l="$limit" 'BEGIN { exit !(a < l && l < b) }' || break
    fi
    mid=$(awk -v a="$lo" -v b="$hi" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    if divides "$mid"; then lo=$mid; else hi=$mid; fi
  done
fi
awk -v f="$lo" 'BEGIN { printf "div_fmax_ghz = %.4f\n", f / 1e9 }'
