#!/usr/bin/env bash
# loop: the whole transistor loop at one corner, through signoff's header and netlist.
#   1. lock values: the oscillator bench (benches/osc_tune.sp, the same tank and loads as
#      the loop) at vd = 0 in every band, then the band nearest 7.5 GHz over vd = +/-0.7 V
#      and +/-50 mV of common mode; pllmeasure tuning gives the lock band and the vd at
#      which that band runs at 7.5 GHz;
#   2. a short run of the loop with the reference held low finds the feedback divider's
#      second rising edge (the first after a whole count of 30; the count from reset to
#      the first edge is partial), and the reference's first edge is put 350 ps ahead of it;
#   3. the settling run, >= 0.8 us, from those preset values (benches/loop.sp);
#   4. pllmeasure: phase_step_ps (the error the run starts from), lock_error_ps (largest
#      |fb - ref| over the last 50 reference cycles), power_mw over the last 50 cycles.
#      seconds_per_us is the settling run's wall time per us of loop (recorded, no row).
# Run by hand: SIGNOFF_CORNER=tt bash benches/loop.sh (uses benches/run_deck's header).
set -euo pipefail
corner=${SIGNOFF_CORNER:-tt}
out=${SIGNOFF_DIR:-build/loop/$corner}
mkdir -p "$out"
meas=build/bin/pllmeasure
[ -x "$meas" ] || { echo "loop: $meas is not built (make)" >&2; exit 1; }
tstop=${LOOP_TSTOP:-850e-9}     # the settling run's length (s)
trst=1.5e-9                     # dividers leave reset once the tank has started
lead=350e-12                    # reference ahead of the first feedback edge

# 1. lock values
tsv=$out/lock_tuning.tsv
echo "band vd vcm f_hz" > "$tsv"
osc() {  # osc NAME band dvcm vdmax
  benches/run_deck benches/osc_tune.sp -c "$corner" -o "$out/$1" -p band="$2" -p dvcm="$3" -p vdmax="$4"
  awk '/^tune /{ print $2, $3, $4, $5 }' "$out/$1/osc_tune.log" > "$out/$1/points.tsv"
  [ -s "$out/$1/points.tsv" ] || { echo "loop: $1 printed no tuning point" >&2; exit 1; }
}
for b in 0 1 2 3 4 5 6 7; do osc "vd0_band$b" "$b" 0 0; done
lb=$(cat "$out"/vd0_band*/points.tsv | awk '$4 > 0 { d = $4 - 7.5e9; if (d < 0) d = -d;
  if (best == "" || d < best) { best = d; b = $1 } } END { if (b == "") exit 1; print b }')
osc lock_sweep "$lb" 0 0.7
osc lock_cm_lo "$lb" -0.05 0
osc lock_cm_hi "$lb" 0.05 0
cat "$out/lock_sweep/points.tsv" "$out/lock_cm_lo/points.tsv" "$out/lock_cm_hi/points.tsv" >> "$tsv"
"$meas" lock "$tsv" > "$out/lock_tuning.txt"
fig() { awk -v k="$1" '$1 == k && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$2"; }
band=$(fig lock_band "$out/lock_tuning.txt")
vd0=$(fig lock_vd "$out/lock_tuning.txt")
echo "lock_band = $band"
echo "lock_vd = $vd0"

# 2. the feedback divider's second edge with the reference held low
benches/run_deck benches/loop.sp -c "$corner" -o "$out/first_edge" \
  -p band="$band" -p vd0="$vd0" -p tref0=1e-6 -p tstop=14e-9 -p trst="$trst"
tfb=$("$meas" edges "$out/first_edge/loop.txt" --col 'v(fb)' --level 0.6 --from "$trst" |
      awk '$1 == "edge" { n++; if (n == 2) { print $3; exit } }')
[ -n "$tfb" ] || { echo "loop: the feedback divider gave fewer than two edges in 14 ns" >&2; exit 1; }
tref0=$(awk -v t="$tfb" -v l="$lead" 'BEGIN { printf "%.4e", t - l }')

# 3. the settling run
start=$(date +%s)
benches/run_deck benches/loop.sp -c "$corner" -o "$out/settle" \
  -p band="$band" -p vd0="$vd0" -p tref0="$tref0" -p tstop="$tstop" -p trst="$trst"
end=$(date +%s)

# 4. figures
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$out/settle/header.spice")
"$meas" phase "$out/settle/loop.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
  --last 50 --dump "$out/phase_error.txt"
"$meas" power "$out/settle/loop.txt" --col 'i(vdd)' --vdd "$vdd" \
  --from "$(awk -v t="$tstop" 'BEGIN { print t - 200e-9 }')"
awk -v s="$((end - start))" -v t="$tstop" 'BEGIN { printf "seconds_per_us = %.1f\n", s / (t * 1e6) }'
echo "settle_on_transistors = 1"
