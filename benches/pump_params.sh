#!/usr/bin/env bash
# pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]: the pump and filter's loop parameters at
# one control voltage, for the loop model's parameter file (see doc/pages/pump.md).
#   benches/pump_cp.sp   icp_ua: the pump's current a line at vd = VD at trim code 1 (the
#                        bias's ibn_cp as built, so it follows VDD/R_ref; the model scales
#                        it by (8 + code)/9), and compliance_v at code TRIM;
#   benches/lf_params.sp r_kohm, c1_pf, c2h_pf: the half circuit of the differential
#                        filter fitted to the lines' impedance with the pump, the bank at
#                        BAND and the wires on them (fit_error_pct checks the fit);
#   benches/pump.sp      overlap_ps, updn_mismatch_pct at vd = VD (the dynamic up/down
#                        mismatch, the gains 20 ps either side of an offset within 5 ps of
#                        the balance), static_phase_error_ps and spur_offset_ps: the
#                        sources' offset at zero net charge a cycle (pump.sp's charge
#                        balance), for benches/spur.sp.
# Run times, one thread, tt: pump_cp.sp ~4 s (DC sweeps), lf_params.sp ~2 s, pump.sp
# ~20 s (40 s where the balance lies more than 5 ps from where the inputs meet; 21-22 s
# with "balance", the spur's samples at tt, seeds 1 and 2, on a machine running other
# benches).
# With "balance" only pump.sp runs (the spur's mismatch row needs only its balance), with
# fullmax=1 (a short run, not a second full run, where the balance lies more than 5 ps
# from the first full run's offset); in that mode it prints no updn_mismatch_pct.
# BAND and VD are the corner's lock band and lock vd (pllmeasure lock or tuning), TRIM the
# pump-current trim code the logic sets there (pllmodel trim-code): the filter and pump decks
# run at that code, pump_cp.sp's current at code 1 and its compliance at that code.
# Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST set) run_deck uses those and ignores
# CORNER. Prints "name = number"; exit status non-zero when a run fails.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:?usage: pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]}
corner=${2:?usage: pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]}
band=${3:?usage: pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]}
vd=${4:?usage: pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]}
trim=${5:?usage: pump_params.sh OUTDIR CORNER BAND VD TRIM [balance]}
mode=${6:-all}
case "$trim" in 0|1|2|3) ;; *) echo "pump_params.sh: the trim code is 0-3, not $trim" >&2; exit 2;; esac
mkdir -p "$out"
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }
sane() {  # sane NAME VALUE: a search or measure that failed prints 1e6
  awk -v v="$2" 'BEGIN { exit !(v + 0 < 1e5 && v + 0 > -1e5) }' ||
    { echo "pump_params.sh: $1 = $2 (a run failed)" >&2; exit 1; }
  echo "$1 = $2"
}
if [ "$mode" != balance ]; then
  "$here/run_deck" "$here/pump_cp.sp" -c "$corner" -o "$out/cp" -p vd0="$vd" -p trim=1
  sane icp_ua "$(fig icp_ua "$out/cp/pump_cp.log")"
  if [ "$trim" = 1 ]; then
    sane compliance_v "$(fig compliance_v "$out/cp/pump_cp.log")"
  else
    "$here/run_deck" "$here/pump_cp.sp" -c "$corner" -o "$out/cp_trim" -p vd0="$vd" -p trim="$trim"
    sane compliance_v "$(fig compliance_v "$out/cp_trim/pump_cp.log")"
    sane icp_trimmed_ua "$(fig icp_ua "$out/cp_trim/pump_cp.log")"
  fi
  "$here/run_deck" "$here/lf_params.sp" -c "$corner" -o "$out/lf" -p vd0="$vd" -p band="$band" -p trim="$trim"
  for f in r_kohm c1_pf c2h_pf fit_error_pct; do sane "$f" "$(fig "$f" "$out/lf/lf_params.log")"; done
  fe=$(fig fit_error_pct "$out/lf/lf_params.log")
  awk -v e="$fe" 'BEGIN { exit !(e < 1 && e > -1) }' ||
    { echo "pump_params.sh: the filter fit is off by $fe % at 1 kHz" >&2; exit 1; }
fi
extra=(); figs="overlap_ps updn_mismatch_pct"
[ "$mode" = balance ] && { extra=(-p fullmax=1); figs=overlap_ps; }
"$here/run_deck" "$here/pump.sp" -c "$corner" -o "$out/pump" -p vd0="$vd" -p band="$band" -p trim="$trim" "${extra[@]}"
log=$out/pump/pump.log
for f in $figs; do sane "$f" "$(fig "$f" "$log")"; done
spe=$(fig static_phase_error_ps "$log"); skew=$(fig input_skew_ps "$log")
sane static_phase_error_ps "$spe" > /dev/null
awk -v a="$spe" -v b="$skew" 'BEGIN { printf "spur_offset_ps = %.3f\n", a - b }'
