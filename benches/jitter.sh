#!/usr/bin/env bash
# jitter.sh OUTDIR CORNER PARAMS TUNING TRIM VCO_PSD: the loop's random jitter ESTIMATE at
# one corner from its six noise sources (page "Jitter estimate").
#   PARAMS, TUNING  the corner's model.params and tuning.tsv (a blocks run); TUNING's folder
#                   must hold osc.tsv, the tank's amplitude by band and vd
#   TRIM            the pump-current trim code at the lock point (blocks: lock_trim_code)
#   VCO_PSD         the free-running oscillator's S_phi, rad^2/Hz (`f_hz psd`), required:
#                   without it the script fails and prints nothing
# Steps, ngspice one thread a run and at most two runs at once:
#   1. the lock point (pllmodel response: lock band, lock vd) and the pump's duty
#      d = overlap_s x fref_hz (model.params);
#   2. benches/pump_noise.sp at that point (OUTDIR/pump_noise) beside benches/div_noise.sp
#      (OUTDIR/div_noise, the tank at its amplitude at the lock point, osc.tsv's amp_v / 2
#      a side of the lock band's row nearest the lock vd; one after another with
#      JITTER_JOBS=1, as the blocks bench runs them), then
#      benches/ref_noise.sp (OUTDIR/ref_noise), then benches/taps_noise.sp at the lock
#      point (OUTDIR/taps_noise: the bridge taps' differential density, taps.tsv, and each
#      device's share of it at 1 MHz, ranked into OUTDIR/taps_noise/taps_devices.tsv);
#   3. pllmodel edge-noise on the ref and div stage tables: OUTDIR/ref.psd, OUTDIR/div.psd;
#   4. pllmodel jitter with vco, ref, div, pump (pump_on.tsv at --pump-duty d), res
#      (vd_idle.tsv) and taps (taps.tsv), all six required, the trim code, --dump
#      OUTDIR/pn_by_source.tsv.
# Prints every figure (name = value: the decks' own, then pllmodel edge-noise's and
# jitter's) and, last, jitter_ps: the integrated 10 kHz to 100 MHz jitter of the six
# sources together. jitter_ps is an ESTIMATE like every figure here
# (small-signal densities shaped by the loop model); it is printed only when all six
# sources are in. Figures also go to OUTDIR/jitter.txt.
# Run by hand from the project's top: bash benches/jitter.sh OUTDIR tt PARAMS TUNING 0 VCO
# (48 s at tt, 58 s at ss_hot, 62 s at ff_cold on a shared machine; ngspice's runs dominate;
# the taps deck takes about 1 s of it). In the blocks bench (JITTER_JOBS=1, signoff sim, one
# core): 39 / 45 / 38 s at f2a3b9c (five sources), the noise decks keeping only the totals
# they read, against 45 / 63 / 68 s at 8973918.
set -euo pipefail
usage="usage: jitter.sh OUTDIR CORNER PARAMS TUNING TRIM VCO_PSD"
[ $# -eq 6 ] || { echo "$usage" >&2; exit 2; }
out=$1; corner=$2; params=$3; tuning=$4; trim=$5; vco=$6
root=$(cd "$(dirname "$0")/.." && pwd)
bin=$root/build/bin
for f in "$params" "$tuning"; do
  [ -f "$f" ] || { echo "jitter.sh: no file $f" >&2; exit 2; }
done
[ -f "$vco" ] || { echo "jitter.sh: no oscillator density $vco: the estimate needs all six sources" >&2; exit 2; }
[[ "$trim" =~ ^[0-3]$ ]] || { echo "jitter.sh: TRIM is a code 0-3, not '$trim'" >&2; exit 2; }
[ -x "$bin/pllmodel" ] || { echo "jitter.sh: no $bin/pllmodel (make model)" >&2; exit 2; }
mkdir -p "$out"
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
tuning=$(cd "$(dirname "$tuning")" && pwd)/$(basename "$tuning")
vco=$(cd "$(dirname "$vco")" && pwd)/$(basename "$vco")
out=$(cd "$out" && pwd)
# the oscillator density this estimate used, and the corner (the plot generator reads them)
echo "$vco" > "$out/vco_source.txt"
echo "$corner" > "$out/corner.txt"

# one figure of a `name = value` file
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2"; }
param() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$params"; }

# ---- 1. lock point and duty
"$bin/pllmodel" response "$params" "$tuning" > "$out/response.txt"
band=$(fig lock_band "$out/response.txt")
vd0=$(fig vd_lock_v "$out/response.txt")
fref=$(param fref_hz)
duty=$(awk -v o="$(param overlap_s)" -v f="$fref" 'BEGIN { printf "%.6g", o * f }')
osc=$(dirname "$tuning")/osc.tsv
[ -f "$osc" ] || { echo "jitter.sh: no $osc beside the tuning table (the tank's amplitude)" >&2; exit 2; }
amp=$(awk -v b="$band" -v v="$vd0" 'NR > 1 && $1 == b { d = ($2 - v) < 0 ? v - $2 : $2 - v
     if (best == "" || d < best) { best = d; a = $4 } }
     END { if (a == "") exit 1; printf "%.4f", a / 2 }' "$osc") ||
  { echo "jitter.sh: no row of band $band in $osc" >&2; exit 2; }

# ---- 2. the decks: pump beside the dividers, then the reference buffer
run() { "$root/benches/run_deck" "$root/benches/$1.sp" -c "$corner" -o "$out/$1" "${@:2}"; }
if [ "${JITTER_JOBS:-2}" = 1 ]; then
  # one after another (the blocks bench: a signoff bench has one core)
  run pump_noise -p "vd0=$vd0" -p "band=$band" -p "trim=$trim"
  run div_noise -p "amp=$amp"
else
  run pump_noise -p "vd0=$vd0" -p "band=$band" -p "trim=$trim" & pump_pid=$!
  run div_noise -p "amp=$amp" & div_pid=$!
  wait "$pump_pid"
  wait "$div_pid"
fi
run ref_noise
run taps_noise -p "vd0=$vd0" -p "band=$band"
for d in ref_noise div_noise; do
  ok=$(awk -v k="${d}_ok" '$1 == k && $2 == "=" { v = $3 } END { print v + 0 }' "$out/$d/$d.log")
  [ "$ok" = 1 ] || { echo "jitter.sh: $d found no consistent edges at $corner; see $out/$d/$d.log" >&2; exit 1; }
done

# the taps' density at 1 MHz by device (the deck's taps_1mhz.raw, ascii: each device's total
# onoise vector, its mechanisms left out), largest first: device, V^2/Hz, % of the total
awk '
  /^Variables:/ { v = 1; next }
  /^Values:/ { v = 0; d = 1; k = 0; next }
  v { name[$1] = $2; next }
  d { val[k++] = (NF == 2) ? $2 : $1 }
  END {
    for (i in name) if (name[i] == "onoise_spectrum") tot = val[i] ^ 2
    if (!(tot > 0)) exit 1
    for (i in name) {
      n = name[i]
      if (n !~ /^onoise_[a-z]\./) continue
      last = n; sub(/.*\./, "", last); sub(/^nsg13_lv_[np]mos/, "m", last)
      if (last ~ /_/) continue
      dev = n; sub(/^onoise_[a-z]\./, "", dev); sub(/\.[^.]*$/, "", dev)
      printf "%s %.6e %.3f\n", dev, val[i] ^ 2, 100 * val[i] ^ 2 / tot
    }
  }' "$out/taps_noise/taps_1mhz.raw" | sort -k2,2 -g -r > "$out/taps_noise/taps_devices.body" ||
  { echo "jitter.sh: no device shares in $out/taps_noise/taps_1mhz.raw" >&2; exit 1; }
{ echo "device psd_v2_per_hz share_pct"; cat "$out/taps_noise/taps_devices.body"; } > "$out/taps_noise/taps_devices.tsv"
rm -f "$out/taps_noise/taps_devices.body" "$out/taps_noise/taps_1mhz.raw"
[ "$(wc -l < "$out/taps_noise/taps_devices.tsv")" -gt 1 ] ||
  { echo "jitter.sh: no device shares of the taps' noise at $corner" >&2; exit 1; }

# ---- 3. the reference buffer's and the dividers' phase densities at fref
"$bin/pllmodel" edge-noise "$out/ref_noise/ref_stages.tsv" --name ref --out "$out/ref.psd" --fref "$fref" > "$out/ref.txt"
"$bin/pllmodel" edge-noise "$out/div_noise/div_stages.tsv" --name div --out "$out/div.psd" --fref "$fref" > "$out/div.txt"

# ---- 4. the loop: all six sources (pllmodel fails, printing nothing, without any of them)
"$bin/pllmodel" jitter "$params" "$tuning" --trim "$trim" \
  --source "vco:$vco" --source "ref:$out/ref.psd" --source "div:$out/div.psd" \
  --source "pump:$out/pump_noise/pump_on.tsv" --pump-duty "$duty" \
  --source "res:$out/pump_noise/vd_idle.tsv" --source "taps:$out/taps_noise/taps.tsv" \
  --require vco,ref,div,pump,res,taps \
  --dump "$out/pn_by_source.tsv" > "$out/loop_jitter.txt"
for k in vco ref div pump res taps; do
  fig "jitter_estimate_${k}_ps" "$out/loop_jitter.txt" > /dev/null ||
    { echo "jitter.sh: the $k source is missing from the estimate" >&2; exit 1; }
done
total=$(fig jitter_estimate_ps "$out/loop_jitter.txt")
# the decks' own figures (their print lines, `name = value`)
deckfigs() { awk -v p="$2" '$2 == "=" && NF == 3 && $1 ~ p { print $1 " = " $3 }' "$1"; }
{
  deckfigs "$out/pump_noise/pump_noise.log" '^(pump_on_|vd_noise_|idle_)'
  deckfigs "$out/ref_noise/ref_noise.log" '^ref_'
  deckfigs "$out/div_noise/div_noise.log" '^div_'
  deckfigs "$out/taps_noise/taps_noise.log" '^taps_'
  # the bridge taps' density at 1 MHz: the bias cell's devices' share of it, %
  awk 'NR > 1 && $1 ~ /^xbias\./ { b += $3 } END { printf "taps_noise_bias_share_pct = %.3f\n", b }' \
    "$out/taps_noise/taps_devices.tsv"
  cat "$out/ref.txt" "$out/div.txt" "$out/loop_jitter.txt"
  echo "div_tank_amp_v = $amp"
  # the locked row's figure: the ESTIMATE with all six sources, 10 kHz to 100 MHz
  echo "jitter_ps = $total"
} > "$out/jitter.txt"
cat "$out/jitter.txt"
