#!/usr/bin/env bash
# pump: static phase error, up/down mismatch and overlap of detector, pump and filter at
# three control voltages of the corner, through signoff's header and netlist.
#   1. the corner's lock point from the oscillator bench's single points
#      (benches/lock_vd.sh: the band nearest 7.5 GHz and the vd at which it runs at
#      7.5 GHz; benches share no results, so it is run here);
#   2. benches/pump.sp at vd = -0.7 V, at the lock vd and at +0.7 V, with the lines and
#      both C1 preset there and the bank at the lock band on the lines; the three runs go
#      side by side (one ngspice process, one thread, each).
# Prints each point's figures with the suffix _m07, _lock, _p07, and
# static_phase_error_ps: the worst of the three by magnitude, its sign kept.
# Exit status non-zero when a run fails or a point's search did not complete.
# Run by hand: SIGNOFF_CORNER=tt bash benches/pump.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh pump

# 1. the corner's lock point
bash benches/lock_vd.sh "$out/lock_point" "$corner" > "$out/lock.txt"
band=$(fig lock_band "$out/lock.txt")
vdl=$(fig lock_vd "$out/lock.txt")
echo "lock_band = $band"
echo "lock_vd = $vdl"

# 2. the three points, side by side
points="m07:-0.7 lock:$vdl p07:0.7"
pids=()
for point in $points; do
  name=${point%%:*}
  benches/run_deck benches/pump.sp -c "$corner" -o "$out/$name" -p vd0="${point#*:}" -p band="$band" \
    > "$out/$name.run.log" 2>&1 &
  pids+=($!)
done
for p in "${pids[@]}"; do
  wait "$p" || { echo "pump: a pump.sp run failed (see $out/*.run.log)" >&2; exit 1; }
done
worst=""
for point in $points; do
  name=${point%%:*}
  log=$out/$name/pump.log
  for f in static_phase_error_ps updn_mismatch_pct overlap_ps cm_error_mv pump_power_mw pfd_power_mw; do
    v=$(fig "$f" "$log") || { echo "pump: $name printed no $f" >&2; exit 1; }
    # a search that did not complete prints 1e6 (benches/pump.sp)
    awk -v v="$v" 'BEGIN { exit !(v + 0 < 1e5 && v + 0 > -1e5) }' ||
      { echo "pump: the search at $name failed ($f = $v)" >&2; exit 1; }
    echo "${f%_*}_${name}_${f##*_} = $v"
  done
  spe=$(fig static_phase_error_ps "$log")
  worst=$(awk -v w="$worst" -v s="$spe" 'BEGIN { if (w == "" || (s < 0 ? -s : s) > (w < 0 ? -w : w)) print s; else print w }')
done
echo "static_phase_error_ps = $worst"
