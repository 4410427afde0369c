#!/usr/bin/env bash
# osc_tables.sh [CORNER...]: writes benches/osc/CORNER.tsv, the oscillator's tuning table at
# each of CI's corners (default tt ss_hot ff_cold), for the benches that need only where
# the loop locks and the lock band's curve: the pump bench (its lock point and trim code)
# and the loop bench (its lock point, Kv and Kcm, the behavioural oscillator's fit, the
# model's table).
#
# Each table is the blocks bench's own (benches/tuning.sh, all mode: every band's ends, the
# lock band's nine rows and its neighbours' vd = 0, the late rows around the lock point and
# the row at it, the common-mode rows), which the bench writes under a note of where it
# comes from as build/osc/CORNER.tsv; `signoff sim signoff/pll.toml blocks` runs it at each
# corner (signoff's header and netlist, one core a corner, the three side by side: about
# 16 minutes), and the file is copied here as it is. make osc-tables runs this.
#
# Why committed: the pump bench made the lock point afresh in each of its 39 CI runs
# (benches/lock_vd.sh, 64-87 s of a 2-2.5 minute run) and the loop bench its lock band's
# table in each of its three (8.5-10.6 of its 18-20 minutes), about 72 of CI's 267 CPU
# minutes at 99bc501, all of it the same oscillator runs as the blocks bench's. The blocks
# bench compares each committed table with the one it makes in the same CI run (pllmeasure
# same-table; its rows osc_table_rows and osc_table_df), so a change to the oscillator, its
# bias, its loads, the filter or a deck they share fails CI until this is run again and the
# tables are committed with the change.
set -euo pipefail
cd "$(dirname "$0")/.."
corners=("$@")
[ "${#corners[@]}" -gt 0 ] || corners=(tt ss_hot ff_cold)
work=build/osc_tables
mkdir -p "$work" benches/osc
rev=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
dirty=""; git diff --quiet HEAD -- cells benches signoff layout 2>/dev/null || dirty=" with uncommitted changes"
for c in "${corners[@]}"; do rm -f "build/osc/$c.tsv"; done
for c in "${corners[@]}"; do
  # the blocks bench's verdict is not this script's concern: the table is what it keeps
  signoff sim signoff/pll.toml blocks --corner "$c" --samples 0 -j 1 --out "$work/$c" \
    > "$work/$c.log" 2>&1 &
done
wait || true
status=0
for c in "${corners[@]}"; do
  t=build/osc/$c.tsv
  if [ ! -s "$t" ]; then
    echo "osc_tables: the blocks bench wrote no table at $c ($t; see $work/$c.log)" >&2; status=1; continue
  fi
  cp "$t" "benches/osc/$c.tsv"
  echo "osc_tables: benches/osc/$c.tsv ($(grep -vc '^#' "$t") lines, header included; commit $rev$dirty)"
done
exit $status
