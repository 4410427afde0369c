#!/usr/bin/env bash
# blocks: the block benches at one corner, through signoff's header and netlist.
#   1. the oscillator's tuning over all eight bands and vd = +/-0.7 V, and at the band
#      nearest 7.5 GHz with the common mode moved +/-50 mV (benches/tuning.sh);
#      pllmeasure tuning gives f_low_ghz, f_high_ghz, band_overlap_pct, Kv and Kcm;
#   2. detector, pump and filter at lock (benches/spur.sp, at the balance offset that
#      benches/pump.sp finds); pllmeasure spur turns the control lines' ripple into the
#      reference spur with that Kv and Kcm.
# With SIGNOFF_SEED set (the spur's mismatch row) it runs only the decks the spur
# needs: the lock band's tuning with its common-mode points, the pump's balance and the
# spur deck.
# Run by hand: SIGNOFF_CORNER=tt bash benches/blocks.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh blocks

if [ -n "${SIGNOFF_SEED:-}" ]; then
  # one band: its lock point, Kv and Kcm (with this sample's varactors and rppd)
  bash benches/tuning.sh "$out/tuning" "$corner" lock
  "$meas" lock "$out/tuning/tuning.tsv" > "$out/tuning.txt"
else
  bash benches/tuning.sh "$out/tuning" "$corner"
  "$meas" tuning "$out/tuning/tuning.tsv" > "$out/tuning.txt"
fi
cat "$out/tuning.txt"
kv=$(fig kv_mhz_per_v "$out/tuning.txt")
kcm=$(fig kcm_mhz_per_v "$out/tuning.txt")

# the spur at the pump's balance: the pump bench's static phase error (at the detector's
# inputs) less its input paths' skew is the offset of the spur deck's sources
benches/run_deck benches/pump.sp -c "$corner" -o "$out/pump"
spe=$(fig static_phase_error_ps "$out/pump/pump.log")
skew=$(fig input_skew_ps "$out/pump/pump.log")
dt=$(awk -v a="$spe" -v b="$skew" 'BEGIN { printf "%.3f", a - b }')
echo "spur_offset_ps = $dt"
benches/run_deck benches/spur.sp -c "$corner" -o "$out/spur" -p dt_ps="$dt"
"$meas" spur "$out/spur/spur.txt" --p 'v(vtp)' --n 'v(vtn)' \
  --kv "$(awk -v k="$kv" 'BEGIN { print k * 1e6 }')" \
  --kcm "$(awk -v k="$kcm" 'BEGIN { print k * 1e6 }')" --fref 250e6
