#!/usr/bin/env bash
# bank: the bank alone at one corner, the bench of signoff/bank.toml.
#   benches/bank_cv.sp (through benches/run_deck): the differential capacitance across the
#   tank at 7.5 GHz for every code 0..7 at nine points of vd = -0.7..+0.7 V, the bridge
#   taps from the bias cell; then pllmeasure cap-overlap: band_overlap_pct (the least
#   overlap of adjacent codes' C ranges over the control range, as a share of the smaller
#   code's span), the worst pair's codes and each code's C range in fF; and the bank's Q
#   across the tank at 7.5 GHz (bank_q_code0, bank_q_code7 at vd = 0, bank_q_min).
# signoff's netlist holds the configuration's one cell, the bank (its extracted layout once
# the layout key is set); the bias, which only sets the taps' DC, is added from its
# schematic, cells/bias.spice. By hand (SIGNOFF_CORNER=tt bash benches/bank.sh) run_deck
# writes its own header and takes the cells from cells/, the bank as its merged C-only
# extraction (make bank-netlist; BANK_NETLIST=cells/bank.spice for its schematic).
# Fails when the run fails, when the table is short of its 72 rows, or when the taps are
# not where the running bias puts them (split vbp - vbn under 0.3 V, where a bias that did
# not start in the op leaves it near 0; or moving by more than 1 mV from code to code).
set -euo pipefail
source benches/command_env.sh bank

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  net=$out/bank_bias.spice
  cp "$SIGNOFF_NETLIST" "$net"
  if ! grep -qiE '^\.subckt[[:space:]]+bias[[:space:]]' "$net"; then
    { echo; cat cells/bias.spice; } >> "$net"
  fi
  export SIGNOFF_NETLIST=$net
fi

benches/run_deck benches/bank_cv.sp -c "$corner" -o "$out/bank_cv"
log=$out/bank_cv/bank_cv.log
rows=$(fig bank_cv_rows "$log")
[ "$rows" = 72 ] || { echo "bank: $rows rows written, expected 8 codes x 9 points" >&2; exit 1; }
smin=$(fig tap_split_min_v "$log")
smax=$(fig tap_split_max_v "$log")
awk -v a="$smin" -v b="$smax" 'BEGIN { exit !(a > 0.3 && b - a < 1e-3) }' ||
  { echo "bank: tap split vbp - vbn $smin .. $smax V (the bias off, or the taps moving)" >&2; exit 1; }
echo "tap_split_v = $smin"
bad=$(fig bank_q_bad "$log")
[ "$bad" = 0 ] || { echo "bank: $bad points with no loss across the tank (Re <= 0)" >&2; exit 1; }
for n in bank_q_code0 bank_q_code7 bank_q_min; do
  v=$(fig "$n" "$log") || { echo "bank: no figure $n in $log" >&2; exit 1; }
  echo "$n = $v"
done

"$meas" cap-overlap "$out/bank_cv/bank_cv.tsv" --vdmax 0.7 > "$out/cap_overlap.txt"
cat "$out/cap_overlap.txt"
