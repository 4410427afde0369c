#!/usr/bin/env bash
# osc_noise.sh RUNDIR OUTDIR [CORNER]: the free-running oscillator's phase noise, an
# ESTIMATE, from the settled run RUNDIR (benches/osc_tune.sp with kicks > 0 and a second
# window, e.g. tuning.sh's late<band>-at or blocks.sh's own settled point):
#   1. benches/osc_noise.sp on RUNDIR's frozen points (osc_points.raw), same band, same
#      corner (benches/run_deck: under signoff its header and netlist, else CORNER, by
#      default the one RUNDIR's header names), in OUTDIR/noise: one ngspice run, one thread;
#   2. pllmeasure osc-pn: the ISF from RUNDIR's kicks (isf_wave.tsv, isf_kicks.tsv; the
#      coil's Ldiff = 1.00 nH, cells/coil.spice, for q_max) and the points' noise, combined
#      into S_phi by source; the core's power from RUNDIR's osc_core_power_w.
# Prints the figures as `name = value` (osc_pn_estimate_1mhz_dbc, ..._10mhz_dbc, per source
# at 1 MHz, osc_fom_estimate_dbc, isf_rms, isf_dc, ...) and writes OUTDIR/vco.psd (S_phi of
# the free-running oscillator, rad^2/Hz, 1 kHz to 1 GHz: pllmodel jitter's `vco` source),
# OUTDIR/vco_<source>.psd, OUTDIR/vco_devices.txt (each device's L at 1 MHz) and
# OUTDIR/osc_pn.txt; the points' spectra files are removed once read. Exit status non-zero on a missing file, a
# failed run or a figure that does not parse; nothing on stdout then.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -ge 2 ] || { echo "usage: osc_noise.sh RUNDIR OUTDIR [CORNER]" >&2; exit 2; }
run=$1 out=$2
for f in osc_tune.sp osc_tune.log header.spice isf_wave.tsv isf_kicks.tsv osc_points.raw osc_points.tsv; do
  [ -s "$run/$f" ] || { echo "osc_noise.sh: $run/$f is missing or empty" >&2; exit 1; }
done
# the run's band and frozen-point count (the deck's last .param of each: -p overrides)
param() { awk -v k="$1" '{ for (i = 2; i <= NF; i++) if ($1 == ".param" && index($i, k "=") == 1) v = substr($i, length(k) + 2) }
                         END { if (v == "") exit 1; print v }' "$run/osc_tune.sp"; }
band=$(param band) && mfroz=$(param mfroz) && kicks=$(param kicks) ||
  { echo "osc_noise.sh: $run/osc_tune.sp names no band, mfroz or kicks" >&2; exit 1; }
[[ "$band" =~ ^[0-7]$ && "$mfroz" =~ ^[0-9]+$ && "$kicks" =~ ^[0-9]+$ && "$kicks" -gt 0 ]] ||
  { echo "osc_noise.sh: $run was not a kick run (band '$band', mfroz '$mfroz', kicks '$kicks')" >&2; exit 1; }
power=$(awk '$1 == "osc_core_power_w" && $2 == "=" { v = $3 } END { if (v !~ /^[0-9.eE+-]+$/ || v <= 0) exit 1; print v }' \
  "$run/osc_tune.log") || { echo "osc_noise.sh: $run/osc_tune.log has no osc_core_power_w" >&2; exit 1; }
corner=${3:-$(awk 'NR == 1 { print $2 }' "$run/header.spice")}
mkdir -p "$out/noise"
cp "$run/osc_points.raw" "$out/noise/"
start=$(date +%s)
"$root/benches/run_deck" "$root/benches/osc_noise.sp" -c "$corner" -o "$out/noise" -p band="$band" -p mfroz="$mfroz" ||
  { echo "osc_noise.sh: benches/osc_noise.sp failed ($out/noise)" >&2; exit 1; }
secs=$(( $(date +%s) - start ))
# the same corner as the run: the two headers alike
cmp -s "$run/header.spice" "$out/noise/header.spice" ||
  { echo "osc_noise.sh: $out/noise's header differs from $run's" >&2; exit 1; }
"$root/build/bin/pllmeasure" osc-pn "$out/noise" --wave "$run/isf_wave.tsv" --kicks "$run/isf_kicks.tsv" \
  --points "$run/osc_points.tsv" --ldiff 1e-9 --power-w "$power" --out "$out" > "$out/osc_pn.txt" ||
  { echo "osc_noise.sh: pllmeasure osc-pn failed" >&2; exit 1; }
echo "osc_noise_seconds = $secs" >> "$out/osc_pn.txt"
awk 'NF != 3 || $2 != "=" || $3 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1 } END { exit bad }' "$out/osc_pn.txt" ||
  { echo "osc_noise.sh: $out/osc_pn.txt has a line that does not parse" >&2; exit 1; }
[ -s "$out/vco.psd" ] || { echo "osc_noise.sh: no $out/vco.psd" >&2; exit 1; }
# the points' spectra (0.55 MB each, 18 MB a corner) are read; their log and deck stay
rm -f "$out"/noise/osc_noise_*.raw
cat "$out/osc_pn.txt"
