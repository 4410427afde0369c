#!/usr/bin/env bash
# pump: static phase error, up/down mismatch and overlap of detector, pump and filter at
# three control voltages of the corner, through signoff's header and netlist.
#   1. the corner's lock point and trim code from the oscillator's tuning table at this
#      corner, benches/osc/CORNER.tsv (the blocks bench's own table, kept by
#      benches/osc_tables.sh; the blocks bench's rows osc_table_rows and osc_table_df hold
#      it equal to the one it makes in the same CI run): pllmeasure lock gives the lock band and the lock vd (the lines' settled mean,
#      the table's late rows), pllmodel trim-code the pump-current trim code the logic
#      sets for that band (the band's count at vd = 0), as the blocks and loop benches take
#      them; OSC_TABLE names another table (benches/crossings.sh, at corners with none kept);
#   2. benches/pump.sp at vd = -0.7 V, at the lock vd and at +0.7 V, with the lines and
#      both C1 preset there, the bank at the lock band on the lines and the pump at that
#      trim code (static phase error is judged without any trim of it: the code sets the
#      pump's current, not its balance), one after another on one thread (signoff runs up
#      to eight benches side by side, a core each): the lock vd first, whose run A finds
#      the source offset at which the inputs meet at pfd; the other two start from the lock
#      vd's balance (d0_ps: the source offset at zero charge there), which lies within a few
#      ps of theirs.
# Prints each point's figures with the suffix _m07, _lock, _p07, and
# static_phase_error_ps: the worst of the three by magnitude, its sign kept.
# A mismatch sample (SIGNOFF_SEED set; its row is the static phase error alone) takes the
# nominal table's lock point (the samples' own oscillators locked within -37..+24 mV of it
# in CI at 99bc501, which moves the static phase error by up to about 0.7 ps at 0.019 ps a
# mV, pump bench at ss_hot; the points at -/+0.7 V are the same for every sample), and runs
# pump.sp with fullmax=1: where the balance lies more than 5 ps from the first full run's
# offset, a short run (11.5 ns) finds it in place of a second full run (31.5 ns), and the
# sample prints no up/down mismatch (benches/pump.sp).
# Exit status non-zero when the table is missing, a run fails or a point's balance was not
# found.
# Run by hand: SIGNOFF_CORNER=tt bash benches/pump.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh pump

# 1. the corner's lock point and trim code from its tuning table
table=${OSC_TABLE:-benches/osc/$corner.tsv}
lock_point "$table"

# 2. the three points, one after another: the lock vd first, then the other two from its
#    balance
sample=${SIGNOFF_SEED:+1}
run_point() {  # run_point NAME VD [d0_ps]
  local extra=()
  [ -n "${3:-}" ] && extra=(-p d0_ps="$3")
  [ -n "$sample" ] && extra+=(-p fullmax=1)
  benches/run_deck benches/pump.sp -c "$corner" -o "$out/$1" -p vd0="$2" -p band="$band" -p trim="$trim" "${extra[@]}" \
    > "$out/$1.run.log" 2>&1 || { echo "pump: the pump.sp run at $1 failed (see $out/$1.run.log)" >&2; exit 1; }
}
points="m07:-0.7 lock:$vdl p07:0.7"
run_point lock "$vdl"
bal=$(fig balance_ps "$out/lock/pump.log") || { echo "pump: lock printed no balance_ps" >&2; exit 1; }
bal=$(awk -v b="$bal" 'BEGIN { if (!(b + 0 < 1e3 && b + 0 > -1e3)) exit 1; printf "%.3f", b }') ||
  { echo "pump: the balance at lock is $bal" >&2; exit 1; }
run_point m07 -0.7 "$bal"
run_point p07 0.7 "$bal"
worst=""
for point in $points; do
  name=${point%%:*}
  log=$out/$name/pump.log
  figs="static_phase_error_ps updn_mismatch_pct overlap_ps cm_error_mv pump_power_mw pfd_power_mw"
  [ -n "$sample" ] && figs=${figs/updn_mismatch_pct /}
  for f in $figs; do
    v=$(fig "$f" "$log") || { echo "pump: $name printed no $f" >&2; exit 1; }
    # a failed measure or a balance the runs did not reach prints 1e6 (benches/pump.sp); a
    # mismatch that could not be taken (a gain not positive) is printed as it is
    awk -v v="$v" 'BEGIN { exit !(v + 0 < 1e5 && v + 0 > -1e5) }' ||
      [ "$f" = updn_mismatch_pct ] ||
      { echo "pump: the balance at $name failed ($f = $v)" >&2; exit 1; }
    echo "${f%_*}_${name}_${f##*_} = $v"
  done
  spe=$(fig static_phase_error_ps "$log")
  worst=$(awk -v w="$worst" -v s="$spe" 'BEGIN { if (w == "" || (s < 0 ? -s : s) > (w < 0 ? -w : w)) print s; else print w }')
done
echo "static_phase_error_ps = $worst"
