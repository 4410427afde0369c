#!/usr/bin/env bash
# model: the loop model at one corner, on the kept tuning table, through signoff's header
# and netlist. The short bench of the model's rows (about a minute a corner, one core):
#   1. the corner's lock point and trim code from its tuning table, benches/osc/CORNER.tsv
#      (the blocks bench's own table, kept by benches/osc_tables.sh, which that bench's
#      rows osc_table_rows and osc_table_df hold equal to the one it makes in the same
#      run): pllmeasure lock gives the lock band and lock vd, pllmodel trim-code the code
#      the logic sets there, as the blocks, pump and loop benches take them;
#   2. the pump and filter at that point and code (benches/pump_params.sh: the pump's
#      current, the filter's half circuit with the bank and wires on the lines, the
#      overlap and up/down mismatch), the same decks and parameters as the blocks bench's
#      step 3, into the model's parameter file (benches/model_params.sh);
#   3. pllmodel response, trim and lock on that file and the kept table, as the blocks
#      bench's step 4: bw_mhz (the lock point and the half-band window's ends, each at every
#      trim code its count can read, the one of the least and the most bandwidth nearer its
#      limit), bw_window_mhz (41 dies over the window), peaking_db, lock_time_us.
# The locked rows bandwidth, peaking and lock_time stay on the blocks bench; this bench's
# rows (model_bandwidth, model_bandwidth_window, model_peaking, model_lock_time in
# signoff/pll.toml) judge the same figures with the same limits, so that a fault in the
# pump or the filter is judged by a bench of a minute instead of the blocks bench's
# quarter hour. The two benches print the same figures in the same run while the kept
# table is the blocks bench's (the README gives a run where they agree digit for digit).
# Exit status non-zero when the table is missing, a deck fails or a figure is missing.
# Run by hand: SIGNOFF_CORNER=tt bash benches/model.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh model

# 1. the lock point and trim code from the kept table (as the pump bench: lock_point)
table=${OSC_TABLE:-benches/osc/$corner.tsv}
lock_point "$table"

# 2. the pump and filter there: the model's parameters
bash benches/pump_params.sh "$out/params" "$corner" "$band" "$vdl" "$trim" > "$out/params.txt" ||
  { echo "model: benches/pump_params.sh failed (see $out/params)" >&2; exit 1; }
cat "$out/params.txt"
bash benches/model_params.sh "$out/params.txt" "$out/model.params"

# 3. the model's response, its trim over the window, and the lock time from reset: the
#    blocks bench's own step 4 (benches/model_figures.sh) on the kept table
bash benches/model_figures.sh "$out" "$out/model.params" "$table"
