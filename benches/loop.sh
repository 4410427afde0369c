#!/usr/bin/env bash
# loop: the whole transistor loop at one corner, through signoff's header and netlist.
#   1. lock values: the oscillator bench (benches/tuning.sh in its lock mode: osc_tune.sp,
#      the same tank and loads as the loop) finds the band nearest 7.5 GHz and sweeps it
#      over vd = +/-0.7 V and +/-50 mV of common mode; pllmeasure lock gives the vd at
#      which that band runs at 7.5 GHz, and one more point there corrects it by a secant step;
#   2. a short run of the loop with the reference held low finds the feedback divider's
#      second rising edge (the first after a whole count of 30; the count from reset to
#      the first edge is partial), and the reference's first edge is put 350 ps ahead of it;
#   3. the settling run, >= 0.8 us, from those preset values (benches/loop.sp);
#   4. pllmeasure: phase_step_ps (the error the run starts from), lock_error_ps (largest
#      |fb - ref| over the last 50 reference cycles), power_mw over the last 50 cycles.
#      seconds_per_us is the settling run's wall time per us of loop (recorded, no row).
# Run by hand: SIGNOFF_CORNER=tt bash benches/loop.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh loop
tstop=${LOOP_TSTOP:-850e-9}     # the settling run's length (s)
trst=1.5e-9                     # dividers leave reset once the tank has started
lead=350e-12                    # reference ahead of the first feedback edge

# 1. lock values
bash benches/tuning.sh "$out/lock_tuning" "$corner" lock
"$meas" lock "$out/lock_tuning/tuning.tsv" > "$out/lock_tuning.txt"
band=$(fig lock_band "$out/lock_tuning.txt")
vd0=$(fig lock_vd "$out/lock_tuning.txt")
kv=$(fig kv_mhz_per_v "$out/lock_tuning.txt")
# One secant step at the interpolated vd (counted over 6-8 ns, as the single points are):
# the slow pole of the loop's overdamped response carries a preset's frequency error for
# about 0.7 us, so the preset is set to well under 0.1 % of 7.5 GHz.
benches/run_deck benches/osc_tune.sp -c "$corner" -o "$out/lock_check" \
  -p band="$band" -p dvcm=0 -p vdmax=0 -p vdpt="$vd0"
f1=$(awk '/^tune / { print $5 }' "$out/lock_check/osc_tune.log")
[ -n "$f1" ] && awk -v f="$f1" 'BEGIN { exit !(f > 0) }' || { echo "loop: no oscillation at the lock point" >&2; exit 1; }
vd0=$(awk -v v="$vd0" -v f="$f1" -v k="$kv" 'BEGIN { printf "%.5f", v - (f - 7.5e9) / (k * 1e6) }')
echo "lock_check_mhz = $(awk -v f="$f1" 'BEGIN { printf "%.2f", (f - 7.5e9) / 1e6 }')"
echo "lock_band = $band"
echo "lock_vd = $vd0"

# 2. the feedback divider's second edge with the reference held low
benches/run_deck benches/loop.sp -c "$corner" -o "$out/first_edge" \
  -p band="$band" -p vd0="$vd0" -p tref0=1e-6 -p tstop=14e-9 -p trst="$trst"
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$out/first_edge/header.spice")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
tfb=$("$meas" edges "$out/first_edge/loop.txt" --col 'v(fb)' --level "$half" --from "$trst" |
      awk '$1 == "edge" { n++; if (n == 2) { print $3; exit } }')
[ -n "$tfb" ] || { echo "loop: the feedback divider gave fewer than two edges in 14 ns" >&2; exit 1; }
tref0=$(awk -v t="$tfb" -v l="$lead" 'BEGIN { printf "%.4e", t - l }')

# 3. the settling run
start=$(date +%s)
benches/run_deck benches/loop.sp -c "$corner" -o "$out/settle" \
  -p band="$band" -p vd0="$vd0" -p tref0="$tref0" -p tstop="$tstop" -p trst="$trst"
end=$(date +%s)

# 4. figures
"$meas" phase "$out/settle/loop.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" \
  --last 50 --dump "$out/phase_error.txt"
"$meas" power "$out/settle/loop.txt" --col 'i(vdd)' --vdd "$vdd" \
  --from "$(awk -v t="$tstop" 'BEGIN { print t - 200e-9 }')"
awk -v s="$((end - start))" -v t="$tstop" 'BEGIN { printf "seconds_per_us = %.1f\n", s / (t * 1e6) }'
echo "settle_on_transistors = 1"
