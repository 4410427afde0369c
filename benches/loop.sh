#!/usr/bin/env bash
# loop: the whole transistor loop at one corner, through signoff's header and netlist.
#   1. lock values: the oscillator bench (benches/tuning.sh in its lock mode: osc_tune.sp,
#      the same tank and loads as the loop) finds the band nearest 7.5 GHz and sweeps it
#      over vd = +/-0.7 V and +/-50 mV of common mode; pllmeasure lock gives the vd at
#      which that band runs at 7.5 GHz;
#   2. two 18 ns runs of the whole loop held open (detector reset, reference low): the
#      feedback period at that vd corrects it by one secant step (the overdamped loop's
#      slow pole carries a preset's frequency error for about 1 us, so it is trimmed well
#      under 0.1 %), and the second run's second feedback edge (the first after a whole
#      count; reset to the first edge is a partial count) places the reference's first edge
#      350 ps ahead of it; the detector is released 1 ns before that edge;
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

# 1. lock values from the oscillator bench
bash benches/tuning.sh "$out/lock_tuning" "$corner" lock
"$meas" lock "$out/lock_tuning/tuning.tsv" > "$out/lock_tuning.txt"
band=$(fig lock_band "$out/lock_tuning.txt")
vd0=$(fig lock_vd "$out/lock_tuning.txt")
kv=$(fig kv_mhz_per_v "$out/lock_tuning.txt")

# 2. open-loop runs of the whole loop (detector held reset, reference low): the feedback
# divider's period at the preset vd trims vd0 by one secant step, and a second run gives
# the second feedback edge (the first after a whole count; reset to the first edge is a
# partial count), which the reference's first edge leads by 350 ps.
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$out/lock_tuning/cm_hi/header.spice")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
open_loop() {  # open_loop NAME VD: prints the fb edges' times
  benches/run_deck benches/loop.sp -c "$corner" -o "$out/$1" -p band="$band" -p vd0="$2" \
    -p tref0=1e-6 -p tpen=1e-6 -p tstop=18e-9 -p trst="$trst"
  "$meas" edges "$out/$1/loop.txt" --col 'v(fb)' --level "$half" --from "$trst" | awk '$1 == "edge" { print $3 }'
}
fvco() {  # fvco EDGES: 30 / (mean fb period from the second edge on), Hz
  echo "$1" | awk 'NR >= 2 { t[++n] = $1 } END { if (n < 3) exit 1; printf "%.6e", 30 * (n - 1) / (t[n] - t[1]) }'
}
f1=$(fvco "$(open_loop open_loop1 "$vd0")") || { echo "loop: fewer than four feedback edges in 18 ns" >&2; exit 1; }
vd1=$(awk -v v="$vd0" -v f="$f1" -v k="$kv" 'BEGIN { printf "%.5f", v - (f - 7.5e9) / (k * 1e6) }')
edges=$(open_loop open_loop2 "$vd1")
f2=$(fvco "$edges") || { echo "loop: fewer than four feedback edges in 18 ns" >&2; exit 1; }
tfb=$(echo "$edges" | sed -n 2p)
tref0=$(awk -v t="$tfb" -v l="$lead" 'BEGIN { printf "%.4e", t - l }')
tpen=$(awk -v t="$tref0" 'BEGIN { printf "%.4e", t - 1e-9 }')
echo "lock_band = $band"
echo "lock_vd_bench = $vd0"
echo "lock_vd = $vd1"
echo "preset_error_bench_mhz = $(awk -v f="$f1" 'BEGIN { printf "%.3f", (f - 7.5e9) / 1e6 }')"
echo "preset_error_mhz = $(awk -v f="$f2" 'BEGIN { printf "%.3f", (f - 7.5e9) / 1e6 }')"

# 3. the settling run
start=$(date +%s)
benches/run_deck benches/loop.sp -c "$corner" -o "$out/settle" \
  -p band="$band" -p vd0="$vd1" -p tref0="$tref0" -p tpen="$tpen" -p tstop="$tstop" -p trst="$trst"
end=$(date +%s)

# 4. figures
"$meas" phase "$out/settle/loop.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" \
  --last 50 --dump "$out/phase_error.txt"
"$meas" power "$out/settle/loop.txt" --col 'i(vdd)' --vdd "$vdd" \
  --from "$(awk -v t="$tstop" 'BEGIN { print t - 200e-9 }')"
awk -v s="$((end - start))" -v t="$tstop" 'BEGIN { printf "seconds_per_us = %.1f\n", s / (t * 1e6) }'
echo "settle_on_transistors = 1"
