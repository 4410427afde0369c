#!/usr/bin/env bash
# loop: the whole transistor loop at one corner with its logic co-simulated, through
# signoff's header and netlist.
#   0. the logic: benches/cosim/build.sh compiles the RTL ($LOOP_RTL, by default rtl/ at the
#      project's root) with Icarus into the run folder; a missing tool or file fails here;
#   1. lock values from the oscillator bench (osc_tune.sp, the same tank, loads and filter as
#      the loop): benches/lock_vd.sh finds the band nearest 7.5 GHz at vd = 0 and, by two
#      secant steps on single points, the vd at which it runs at 7.5 GHz, and Kv there;
#      beside the later steps, benches/tuning.sh in its lock mode sweeps that band over
#      vd = +/-0.7 V for the model's tuning table (step 7);
#   2. the open-loop run: 18 ns of the whole loop held open at that band and vd
#      (benches/loop_open.sp: detector reset, reference low); its feedback period trims vd by
#      one secant step (the overdamped loop's slow pole carries a preset's frequency error
#      for about 1 us, so it is trimmed well under 0.1 %);
#   3. the placing run: benches/loop.sp, the settling run's own deck and preset (vd1), up
#      to just after the logic's release. Up to the first reference edge that the detector
#      sees, the settling run is this run with the reference moved: the oscillator starts
#      at t = 0 in band 4, the logic's band out of reset, and runs in the lock band from
#      the logic's fourth clk_logic edge, 24 ns before the release; the dividers leave
#      reset at trst. Moving the reference by d moves that band switch by d, and so the
#      feedback edges after it by d (1 - T_lock / T_band4), about 2 % of d. One run gives
#      the feedback edges, the release (a clk_logic edge, so a reference falling edge) and
#      the reference edge after it; the reference is then moved by d (within +/-2 ns) so
#      that its first edge after the release leads the feedback edge after it by the lead
#      (270 ps: the phase step, over its 200 ps row by more than the placement's error,
#      and no larger, since the overdamped loop's undershoot, which decays on the filter's
#      zero, grows with the step). The feedback edges run on at the placing run's last
#      period: the oscillator is still settling from the band switch (0.05-0.2 % slow at
#      the release; band_before_release_period_ps), and the settling run starts there too.
#      A check run, the same deck to the feedback edge after the first reference edge seen,
#      shows the step that tref0 gives (place_check_step_ps) and trims tref0 once: the
#      feedback edges move with the reference by more than the band switch accounts for;
#   4. the ten reference cycles: the settling run's first ten after the release serve when
#      they start at the lock frequency, that is when the placing run's feedback period
#      before the release is the lock band's (within 0.2 %), as it is when the tank has
#      settled in the lock band before the release; otherwise a separate run,
#      benches/loop_tr10.sp: transistors alone in the lock band from t = 0, released 1 ns
#      before a reference edge that leads the open-loop run's second feedback edge by
#      350 ps (tr10_in_settling_run says which);
#   5. the settling run, benches/loop.sp for LOOP_TSTOP (850 ns: 0.8 us after the release)
#      with the ten-cycle window (tr10.txt) and the logic's register reads (logic.vcd);
#   6. figures (pllmeasure): phase_step_ps (the error at the first reference edge after the
#      release), lock_error_ps (largest |fb - ref| over the last 50 reference cycles),
#      power_mw over the last 200 ns; divider_count_error, the logic's SHORT count minus 8,
#      worst of every valid read from 450 ns after the release (windows wholly after it);
#      tr10_count_error and tr10_correction_ok over the ten reference cycles of step 4
#      (oscillator cycles per feedback cycle from the tank's zero crossings,
#      and the sign of the move of vd across each cycle's pump pulse); seconds_per_us, the settling run's
#      wall time per us of loop (recorded, no row); settle_on_transistors = 1.
#   7. the pump bench at the lock vd (pump_spe_at_lock_ps, run beside steps 3-5 by
#      benches/pump_params.sh) against the loop's settled mean (spe_loop_minus_pump_ps), and
#      the loop model from the settling run's own start and step (model_error_pct: the
#      largest gap between the two phase-error sequences, edge by edge, as a share of the
#      step; the model's own figures printed as model_*).
# Run by hand: SIGNOFF_CORNER=tt bash benches/loop.sh (uses benches/run_deck's header);
# LOOP_RTL=DIR builds the logic from DIR instead of rtl/.
set -euo pipefail
source benches/command_env.sh loop
root=$(pwd)
rtl=${LOOP_RTL:-$root/rtl}
tstop=${LOOP_TSTOP:-850e-9}     # the settling run's length (s)
trst=1.5e-9                     # chip reset released (dividers and logic)
tref0_place=4e-9                # the placing run's first reference edge
lead=270e-12                    # reference ahead of the feedback edge at the first edge seen

# 0. the logic
bash benches/cosim/build.sh "$rtl" "$out/cosim" >&2
# run_cosim NAME -p ...: benches/loop.sp in $out/NAME with the logic; a logic that did not
# load or whose ports do not match fails the run (ngspice itself goes on without it).
run_cosim() {
  local d=$out/$1; shift
  mkdir -p "$d"
  cp "$out/cosim/pll_logic.vvp" "$d/"
  benches/run_deck benches/loop.sp -c "$corner" -o "$d" "$@" ||
    { echo "loop: benches/loop.sp failed in $d at $corner" >&2; exit 1; }
  if grep -E 'd_cosim failed|Cannot open|mismatched XSPICE|Icarus shim failed|No entry function' "$d/loop.log" >&2; then
    echo "loop: the logic did not run in $d (see $d/loop.log)" >&2; exit 1
  fi
}

# 1. lock values from the oscillator bench's single points (benches/lock_vd.sh); beside the
#    rest, the lock band's tuning table for the model of step 7 (benches/tuning.sh, lock mode)
bash benches/lock_vd.sh "$out/lock_point" "$corner" > "$out/lock_point.txt"
cat "$out/lock_point.txt"
band=$(fig lock_band "$out/lock_point.txt")
vd0=$(fig lock_vd "$out/lock_point.txt")
kv=$(fig kv_mhz_per_v "$out/lock_point.txt")
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$out/lock_point/b${band}_0/header.spice")
bash benches/tuning.sh "$out/lock_tuning" "$corner" lock > "$out/lock_tuning.log" 2>&1 &
tuning_pid=$!
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# 2. the open-loop run: the feedback period at vd0 trims it by one secant step
benches/run_deck benches/loop_open.sp -c "$corner" -o "$out/open_loop" -p band="$band" -p vd0="$vd0" \
  -p tstop=18e-9 -p trst="$trst" ||
  { echo "loop: the open-loop run (benches/loop_open.sp) failed at $corner; see $out/open_loop/loop_open.log" >&2; exit 1; }
"$meas" edges "$out/open_loop/loop_open.txt" --col 'v(fb)' --level "$half" --from "$trst" > "$out/open_loop/fb_edges.txt" ||
  { echo "loop: no feedback edge in the open-loop run ($out/open_loop)" >&2; exit 1; }
# 30 / (mean feedback period from the second edge on; reset to the first is a partial count)
f1=$(awk '$1 == "edge" && ++n >= 2 { t[++m] = $3 } END { if (m < 3) exit 1; printf "%.6e", 30 * (m - 1) / (t[m] - t[1]) }' \
  "$out/open_loop/fb_edges.txt") ||
  { echo "loop: fewer than four feedback edges in the open-loop run ($out/open_loop/fb_edges.txt)" >&2; exit 1; }
vd1=$(awk -v v="$vd0" -v f="$f1" -v k="$kv" 'BEGIN { printf "%.5f", v - (f - 7.5e9) / (k * 1e6) }')
echo "lock_band = $band"
echo "lock_vd_bench = $vd0"
echo "lock_vd = $vd1"
echo "preset_error_bench_mhz = $(awk -v f="$f1" 'BEGIN { printf "%.3f", (f - 7.5e9) / 1e6 }')"

# 2b. beside the placing and settling runs: the pump and filter at the loop's lock point
#     (benches/pump_params.sh at the lock band and vd: Icp, the filter's half circuit with
#     the bank and wires on the lines, the overlap and up/down mismatch, and the pump
#     bench's static phase error there), for step 7
bash benches/pump_params.sh "$out/params" "$corner" "$band" "$vd1" > "$out/params.txt" 2> "$out/params.err" &
params_pid=$!

# place_run NAME TREF0: benches/loop.sp in $out/NAME from the preset vd1 with the first
# reference edge at TREF0, up to TREF0 + 57 ns (the release is at TREF0 + 54.8 ns, the
# reference edge after it at TREF0 + 56.1 ns at the detector); sets pr_rel, the release
# (pfd_en at vdd/2), and pr_ref, the first reference edge after it.
place_run() {
  local d=$out/$1
  run_cosim "$1" -p band="$band" -p vd0="$vd1" -p tref0="$2" \
    -p tstop="$(awk -v t="$2" 'BEGIN { print t + 57e-9 }')" -p trst="$trst" -p timing=4
  "$meas" edges "$d/loop.txt" --col 'v(pfd_en)' --level "$half" > "$d/release.txt" ||
    { echo "loop: the logic did not release the detector within $d" >&2; exit 1; }
  pr_rel=$(awk '$1 == "edge" { print $3; exit }' "$d/release.txt")
  "$meas" edges "$d/loop.txt" --col 'v(x1.ref)' --level "$half" --from "$pr_rel" > "$d/ref_edges.txt" ||
    { echo "loop: no reference edge after the release in $d" >&2; exit 1; }
  pr_ref=$(awk '$1 == "edge" { print $3; exit }' "$d/ref_edges.txt")
}

# 3. the placing run
place_run place "$tref0_place"
p=$out/place
t_rel=$pr_rel
r_first=$pr_ref
"$meas" edges "$p/loop.txt" --col 'v(fb)' --level "$half" --from "$trst" --to "$t_rel" > "$p/fb_edges.txt" ||
  { echo "loop: no feedback edge before the release in the placing run ($p)" >&2; exit 1; }
# For each shift d of the reference (1 ps steps over +/-2 ns): the first reference edge
# seen moves to r_first + d; the feedback edges are the placing run's, run on at their last
# period T, each moved by d k, k = 1 - T / Tb, Tb the band-4 period (the median period
# before the band switch, which is the largest drop of the period; k = 0 when the lock band
# is band 4). Keep the d whose first feedback edge after that reference edge trails it by
# the lead most nearly.
tref0=$(awk -v r0="$r_first" -v lead="$lead" -v t0="$tref0_place" -v band="$band" '
  $1 == "edge" { e[++n] = $3 }
  END {
    if (n < 6) exit 1
    for (i = 2; i <= n; i++) p[i] = e[i] - e[i - 1]
    T = p[n]; k = 0
    if (band != 4) {
      sw = 4; for (i = 5; i <= n; i++) if (p[i] - p[i - 1] < p[sw] - p[sw - 1]) sw = i
      if (sw < 6 || sw == n) exit 1                  # the switch must lie between the edges
      m = 0; for (i = 3; i < sw; i++) q[++m] = p[i]  # band-4 periods (the first is partial)
      for (i = 1; i <= m; i++) for (j = i + 1; j <= m; j++) if (q[j] < q[i]) { x = q[i]; q[i] = q[j]; q[j] = x }
      Tb = q[int((m + 1) / 2)]; k = 1 - T / Tb
    }
    best = 1; bestd = 0
    for (i = -2000; i < 2000; i++) {
      d = i * 1e-12; r = r0 + d
      f = e[n] + d * k; while (f < r) f += T
      if ((x = f - r - lead) < 0) x = -x
      if (x < best) { best = x; bestd = d }
    }
    printf "%.5e %.4f", t0 + bestd, k * 100
  }' "$p/fb_edges.txt") || { echo "loop: too few feedback edges, or no band switch among them, before the release in $p" >&2; exit 1; }
k_pct=${tref0#* }
tref0=${tref0% *}
echo "band_switch_shift_pct = $k_pct"
# 3b. the check run: the placing run again with the reference at tref0, to the feedback
#     edge after the first reference edge seen. The feedback edges moved by more than d k
#     (at ss_hot 2 k); the step it shows trims tref0 by one step of the known slope
#     (the step falls by (1 - k) a unit of d).
place_run place2 "$tref0"
p2=$out/place2
r2=$pr_ref
"$meas" edges "$p2/loop.txt" --col 'v(fb)' --level "$half" --from "$r2" > "$p2/fb_edges.txt" ||
  { echo "loop: no feedback edge after the first reference edge in the check run ($p2)" >&2; exit 1; }
step2=$(awk '$1 == "edge" { print $3; exit }' "$p2/fb_edges.txt")
step2=$(awk -v f="$step2" -v r="$r2" 'BEGIN { printf "%.2f", (f - r) * 1e12 }')
echo "place_check_step_ps = $step2"
tref0=$(awk -v t="$tref0" -v s="$step2" -v l="$lead" -v k="$k_pct" \
  'BEGIN { printf "%.5e", t + (s * 1e-12 - l) / (1 - k / 100) }')
echo "tref0_ns = $(awk -v t="$tref0" 'BEGIN { printf "%.4f", t * 1e9 }')"

# 4. the ten reference cycles: in the settling run when the band holds at the release
band_period_ps=$(awk '$1 == "edge" { e[++n] = $3 } END { printf "%.2f", (e[n] - e[n - 1]) * 1e12 }' "$p/fb_edges.txt")
tr10_in_settle=$(awk -v T="$band_period_ps" 'BEGIN { d = T / 4000 - 1; print (d < 0.002 && d > -0.002) ? 1 : 0 }')
echo "band_before_release_period_ps = $band_period_ps"
echo "tr10_in_settling_run = $tr10_in_settle"
if [ "$tr10_in_settle" = 0 ]; then
  fb2=$(awk '$1 == "edge" && ++n == 2 { print $3 }' "$out/open_loop/fb_edges.txt")
  t10_ref=$(awk -v t="$fb2" -v l="$lead" 'BEGIN { printf "%.4e", t - l }')
  t10_pen=$(awk -v t="$t10_ref" 'BEGIN { printf "%.4e", t - 1e-9 }')
  benches/run_deck benches/loop_tr10.sp -c "$corner" -o "$out/tr10" -p band="$band" -p vd0="$vd1" \
    -p tref0="$t10_ref" -p tpen="$t10_pen" -p trst="$trst" \
    -p tstop="$(awk -v t="$t10_ref" 'BEGIN { print t + 45e-9 }')" ||
    { echo "loop: the ten-cycle run (benches/loop_tr10.sp) failed at $corner; see $out/tr10/loop_tr10.log" >&2; exit 1; }
fi

# 5. the settling run, from the placing run's preset vd1
start=$(date +%s)
run_cosim settle -p band="$band" -p vd0="$vd1" -p tref0="$tref0" -p tstop="$tstop" -p trst="$trst" \
  -p timing=4 -p tr10=1
end=$(date +%s)
s=$out/settle

# 6. figures
# en is the logic's from C3; the bench's hold ends at tref0 + 26 ns: the pin must never fall
awk -v v="$vdd" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(en)") c = i; if (!c) exit 2; next }
  $1 > 0.5e-9 && $c < 0.9 * v { printf "loop: the en pin fell to %.3f V at %.4g s\n", $c, $1 > "/dev/stderr"; exit 1 }' \
  "$s/loop.txt"
"$meas" edges "$s/loop.txt" --col 'v(pfd_en)' --level "$half" > "$s/release.txt" ||
  { echo "loop: the logic did not release the detector in the settling run ($s)" >&2; exit 1; }
t_rel=$(awk '$1 == "edge" { print $3; exit }' "$s/release.txt")
echo "release_ns = $(awk -v t="$t_rel" 'BEGIN { printf "%.3f", t * 1e9 }')"
"$meas" phase "$s/loop.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" --from "$t_rel" \
  --last 50 --dump "$out/phase_error.txt" > "$out/phase.txt"
cat "$out/phase.txt"
"$meas" power "$s/loop.txt" --col 'i(vdd)' --vdd "$vdd" \
  --from "$(awk -v t="$tstop" 'BEGIN { print t - 200e-9 }')"
# SHORT's windows run back to back from reset, about 200 ns each with the handover: reads
# from 450 ns after the release come from windows that started after it
"$meas" short "$s/logic.vcd" --clk d_clk --valid d_r15 --bits d_r4,d_r3,d_r2,d_r1,d_r0 \
  --from "$(awk -v t="$t_rel" 'BEGIN { print t + 450e-9 }')"
if [ "$tr10_in_settle" = 1 ]; then t10_file=$s/tr10.txt; t10_from=$t_rel
else t10_file=$out/tr10/tr10.txt; t10_from=$t10_pen; fi
"$meas" tr10 "$t10_file" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" \
  --tank 'v(x1.outp)' --tank-minus 'v(x1.outn)' --vd 'v(x1.vtp)' --vd-minus 'v(x1.vtn)' \
  --from "$t10_from" --kv "$(awk -v k="$kv" 'BEGIN { print k * 1e6 }')"
awk -v s="$((end - start))" -v t="$tstop" 'BEGIN { printf "seconds_per_us = %.1f\n", s / (t * 1e6) }'
echo "settle_on_transistors = 1"

# 7. the pump bench at the loop's lock vd against the loop's settled mean phase error
#    (final_error_ps, the mean of fb - ref over the last 50 reference cycles), and the
#    loop model from the settling run's own start: the corner's parameters from step 2b
#    (benches/model_params.sh), the lock band's tuning table of step 1 (the model starts
#    at the table's lock point, 7.5 GHz, as the settling run does), the first measured
#    error as its step; model_error_pct compares the two sequences edge by edge.
wait "$params_pid" || {
  cat "$out/params.err" >&2
  echo "loop: the pump and filter decks at the lock point failed (benches/pump_params.sh, $out/params)" >&2
  exit 1
}
cat "$out/params.txt"
spe_bench=$(fig static_phase_error_ps "$out/params/pump/pump.log") ||
  { echo "loop: the pump bench at the lock vd printed no static_phase_error_ps" >&2; exit 1; }
spe_loop=$(fig final_error_ps "$out/phase.txt")
echo "pump_spe_at_lock_ps = $spe_bench"
awk -v l="$spe_loop" -v b="$spe_bench" 'BEGIN { printf "spe_loop_minus_pump_ps = %.2f\n", l - b }'
wait "$tuning_pid" || { cat "$out/lock_tuning.log" >&2; echo "loop: the lock band's tuning (benches/tuning.sh lock) failed" >&2; exit 1; }
bash benches/model_params.sh "$out/params.txt" "$out/model.params"
e0=$(awk 'NR == 2 { print $2 }' "$out/phase_error.txt")
[ -n "$e0" ] || { echo "loop: no first phase error in $out/phase_error.txt" >&2; exit 1; }
build/bin/pllmodel step "$out/model.params" "$out/lock_tuning/tuning.tsv" \
  --step "${e0}e-12" --tstop "$tstop" --dump "$out/model_phase_error.txt" > "$out/model_step.txt" ||
  { echo "loop: the model's step run failed" >&2; exit 1; }
sed 's/^/model_/' "$out/model_step.txt"
build/bin/pllmodel agreement "$out/phase_error.txt" "$out/model_phase_error.txt" ||
  { echo "loop: the model comparison failed" >&2; exit 1; }
