#!/usr/bin/env bash
# blocks: the block benches at one corner, through signoff's header and netlist.
#   1. the oscillator's tuning over all eight bands and vd = +/-0.7 V, and at the band
#      nearest 7.5 GHz with the common mode moved +/-50 mV (benches/tuning.sh);
#      pllmeasure tuning gives f_low_ghz, f_high_ghz, band_overlap_pct, Kv and Kcm;
#   2. detector, pump and filter at lock (benches/spur.sp); pllmeasure spur turns the
#      control lines' ripple into the reference spur with that Kv and Kcm.
# With SIGNOFF_SEED set (the spur's mismatch row) it runs only the decks the spur
# needs: the lock band's tuning near vd = 0 with its common-mode points, and the spur deck.
# Run by hand: SIGNOFF_CORNER=tt bash benches/blocks.sh (uses benches/run_deck's header).
set -euo pipefail
corner=${SIGNOFF_CORNER:-tt}
out=${SIGNOFF_DIR:-build/blocks/$corner}
mkdir -p "$out"
meas=build/bin/pllmeasure
[ -x "$meas" ] || { echo "blocks: $meas is not built (make)" >&2; exit 1; }

if [ -n "${SIGNOFF_SEED:-}" ]; then
  bash benches/tuning.sh "$out/tuning" "$corner" lock
else
  bash benches/tuning.sh "$out/tuning" "$corner"
fi
"$meas" tuning "$out/tuning/tuning.tsv" > "$out/tuning.txt"
if [ -n "${SIGNOFF_SEED:-}" ]; then
  # one band only: its range figures are not the oscillator's, so only Kv and Kcm are printed
  grep -E '^(kv_mhz_per_v|kcm_mhz_per_v|kcm_over_kv|lock_band|lock_vd) = ' "$out/tuning.txt"
else
  cat "$out/tuning.txt"
fi
fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$2"; }
kv=$(fig kv_mhz_per_v "$out/tuning.txt")
kcm=$(fig kcm_mhz_per_v "$out/tuning.txt")

benches/run_deck benches/spur.sp -c "$corner" -o "$out/spur"
grep -E '^[a-z_0-9]+ = ' "$out/spur/spur.log" || true
"$meas" spur "$out/spur/spur.txt" --p 'v(vtp)' --n 'v(vtn)' \
  --kv "$(awk -v k="$kv" 'BEGIN { print k * 1e6 }')" \
  --kcm "$(awk -v k="$kcm" 'BEGIN { print k * 1e6 }')" --fref 250e6
