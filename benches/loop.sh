#!/usr/bin/env bash
# loop: the loop at one corner with its logic co-simulated, through signoff's header and
# netlist. The whole transistor loop costs about 2700-4000 s of simulation per us of loop
# on these machines (schematic, eight runs side by side; step 2's kick and open-loop runs,
# 14 and 22 ns, took 44 and 88 s at tt beside other runs), so a settling run of 0.85-1 us
# on it alone (40-60 minutes) does not fit CI's 30 minutes a corner. The bench took
# 11.7 / 11.5 / 12.5 minutes at tt / ss_hot / ff_cold by signoff sim (three at once beside
# the pump bench and four other ngspice runs on 8 cores) with step 1 reading the kept
# table; 17.7-20.5 minutes in CI at 99bc501 when it made the lock point and the lock
# band's table itself (8.5-10.6 minutes of each run). As the specification
# allows, two runs serve in its place (LOOP_SETTLE=behavioural, the default, signoff's):
#   - the settling run, benches/loop_settle.sp: detector, pump, filter, bias, the bank's
#     bridge on the lines and the clock dividers as transistors, the oscillator and its /30
#     behavioural (benches/behav/osc_div30.spice), fitted to the lock band's tuning table
#     at this corner; the logic co-simulated, counting fb_mon of the transistor /4;
#   - ten reference cycles on transistors alone, benches/loop_tr10.sp, started in lock a
#     set phase off, which give the count, the sign of the correction and the power.
# LOOP_SETTLE=transistor (make loop-transistor, outside CI) runs the settling run on the
# whole transistor loop (benches/loop.sp) instead, with its placing runs, from the same
# fast-mode start (the preset offset on the open-loop run's trimmed vd).
# Steps:
#   1. lock values from the oscillator's tuning table at this corner, benches/osc/CORNER.tsv
#      (the blocks bench's own table, osc_tune.sp on the same tank, loads and filter as the
#      loop, kept by benches/osc_tables.sh; the blocks bench's rows osc_table_rows and
#      osc_table_df hold it equal to the one it makes in the same CI run): pllmeasure lock
#      gives the lock band, the lock vd (the lines' settled mean: the table's late rows and
#      its row at the lock point) and Kv and Kcm there, for the model, the behavioural
#      oscillator and the open-loop step; OSC_TABLE names another table;
#   2. the open-loop run on settled lines, the whole transistor loop held open at that band
#      (benches/loop_open.sp: detector reset, reference low): a 14 ns kick run from the
#      lines and C1 at that vd gives the start-up kicks of the lines, the bridge taps and
#      the tail source's gate; a 22 ns settled run, each of those nodes preset its kick
#      short of its place, is counted from its second feedback edge to its last (three or
#      four whole periods),
#      the lines' mean vd and drift over that window printed; its frequency brought to
#      the lock vd by Kv (preset_error_bench_mhz, less 7.5 GHz) trims vd by one secant
#      step;
#   3. the pump and filter at the loop's lock point (benches/pump_params.sh): the model's
#      parameters and the pump bench's static phase error there;
#   4. the ten reference cycles on transistors (benches/loop_tr10.sp): the lock band from
#      t = 0 at the trimmed vd, the detector released 1 ns before a reference edge that
#      leads the kick run's second feedback edge by 350 ps (the kick run starts as it does); tr10_count_error (the
#      tank's cycles per feedback cycle less 30) and tr10_correction_ok (vd moves the way
#      that cancels the error) by pllmeasure tr10, and power_mw over its last 20 ns;
#   5. the settling run (behavioural), started on the loop's fast modes: the lines and
#      both C1 preset together dvp off the lock point (pllmodel fast-start, from the
#      corner's parameters of step 3 and the table's Kv: about -7 mV a half circuit,
#      -3.3 MHz, for the 270 ps step), the share of the step that the slow pole near the
#      filter's zero (0.6 us) would carry past the run's end left out; a placing run to
#      just after the detector's release gives the first reference edge the detector sees
#      and the feedback edge after it; the oscillator's start phase ph0 then moves fb so
#      that it trails that reference edge by the lead (270 ps), and the settling run runs
#      to LOOP_TSTOP (1 us);
#   6. figures (pllmeasure): phase_step_ps (the error at the first reference edge after the
#      release), lock_error_ps (largest |fb - ref| over the last 50 reference cycles);
#      divider_count_error, the logic's SHORT count minus 8, worst of every valid read from
#      450 ns after the release (windows wholly after it); seconds_per_us (the settling
#      run's wall time per us of loop, recorded, no row); settle_on_transistors (0 here);
#   7. the pump bench at the lock vd (pump_spe_at_lock_ps) against the loop's settled mean
#      (spe_loop_minus_pump_ps), and the loop model from the settling run's own start
#      (its preset offset too) and step (model_error_pct: the largest gap between the two
#      phase-error sequences, edge by edge, as a share of the step; the model's own
#      figures printed as model_*).
# Run by hand: SIGNOFF_CORNER=tt bash benches/loop.sh (uses benches/run_deck's header).
# The logic is build/cosim/pll_logic.vvp, which make builds (benches/cosim/build.sh).
set -euo pipefail
source benches/command_env.sh loop
root=$(pwd)
mode=${LOOP_SETTLE:-behavioural}
case "$mode" in behavioural|transistor) ;; *) echo "loop: LOOP_SETTLE is behavioural or transistor, not $mode" >&2; exit 2;; esac
tstop=${LOOP_TSTOP:-1e-6}       # the settling run's length (s)
trst=1.5e-9                     # chip reset released (dividers and logic)
topen=22e-9                     # the settled open-loop run's length: three whole feedback periods
tref0_place=4e-9                # the placing run's first reference edge
lead=270e-12                    # reference ahead of the feedback edge at the first edge seen
vvp=${LOOP_VVP:-$root/build/cosim/pll_logic.vvp}
[ -f "$vvp" ] || { echo "loop: the logic is not built ($vvp; make)" >&2; exit 1; }

# run_cosim DECK NAME -p ...: DECK in $out/NAME with the logic; a logic that did not load
# or whose ports do not match fails the run (ngspice itself goes on without it).
run_cosim() {
  local deck=$1 d=$out/$2 log; shift 2
  mkdir -p "$d"
  cp "$vvp" "$d/"
  benches/run_deck "$deck" -c "$corner" -o "$d" "$@" ||
    { echo "loop: $deck failed in $d at $corner" >&2; exit 1; }
  log=$d/$(basename "$deck" .sp).log
  if grep -E 'd_cosim failed|Cannot open|mismatched XSPICE|Icarus shim failed|No entry function' "$log" >&2; then
    echo "loop: the logic did not run in $d (see $log)" >&2; exit 1
  fi
}
# release_and_ref DIR: from DIR/loop.txt, sets rel (the detector's release, pfd_en at
# vdd/2) and ref1 (the first reference edge at the detector after it)
release_and_ref() {
  "$meas" edges "$1/loop.txt" --col 'v(pfd_en)' --level "$half" > "$1/release.txt" ||
    { echo "loop: the logic did not release the detector within $1" >&2; exit 1; }
  rel=$(awk '$1 == "edge" { print $3; exit }' "$1/release.txt")
  "$meas" edges "$1/loop.txt" --col 'v(x1.ref)' --level "$half" --from "$rel" > "$1/ref_edges.txt" ||
    { echo "loop: no reference edge after the release in $1" >&2; exit 1; }
  ref1=$(awk '$1 == "edge" { print $3; exit }' "$1/ref_edges.txt")
}

# 1. lock values from the oscillator's tuning table at this corner
table=${OSC_TABLE:-benches/osc/$corner.tsv}
[ -f "$table" ] || { echo "loop: no tuning table for corner $corner ($table; make osc-tables, or OSC_TABLE)" >&2; exit 1; }
mkdir -p "$out/lock_tuning"
cp "$table" "$out/lock_tuning/tuning.tsv"
"$meas" lock "$out/lock_tuning/tuning.tsv" > "$out/lock_table.txt" ||
  { echo "loop: pllmeasure lock failed on $table" >&2; exit 1; }
band=$(fig lock_band "$out/lock_table.txt")
vd0=$(fig lock_vd "$out/lock_table.txt")
kv=$(fig kv_mhz_per_v "$out/lock_table.txt")
echo "lock_band = $band"
echo "table_lock_vd = $vd0"
echo "table_kv_mhz_per_v = $kv"
show table_kcm_mhz_per_v kcm_mhz_per_v "$out/lock_table.txt"
# the pump-current trim code the logic sets at this lock point (the lock band's count at
# vd = 0, pllmodel trim-code on the table; page "Pump-current trim"): every run below holds
# it on the pump's trim pins, the co-simulated logic through CTRL's trim value, which its
# manual release takes
build/bin/pllmodel trim-code "$out/lock_tuning/tuning.tsv" > "$out/trim_code.txt" ||
  { echo "loop: pllmodel trim-code failed on $out/lock_tuning/tuning.tsv" >&2; exit 1; }
trim=$(fig trim_code "$out/trim_code.txt")
echo "trim_code = $trim"
show trim_residual_counts residual_counts "$out/trim_code.txt"

# 2. the open-loop run on settled lines: the feedback period at vd0 trims it by one secant
#    step. mean_of FILE COL [MINUS] FROM TO prints the column's time mean over the window.
mean_of() {
  local f=$1 c=$2 m=$3 from=$4 to=$5 r
  r=$("$meas" mean "$f" --col "$c" ${m:+--minus "$m"} --from "$from" --to "$to") ||
    { echo "loop: pllmeasure mean failed on $f ($c)" >&2; exit 1; }
  awk '$1 == "mean" && $2 == "=" { print $3 }' <<< "$r"
}
# 2a. the kick run: 14 ns from the start the ten-cycle run keeps (the lines and C1 at vd0,
#     the taps and the tail source's gate bt at their operating point). The kicks, each
#     the mean of a node's departure (the lines' vd and common mode from C1's, the taps
#     and bt from their operating point at t = 0) over 3-6 ns and 9-14 ns, extrapolated to
#     t = 0 on the exponential through the two windows' centres (a departure that does not
#     shrink between them: the first window's).
ko=$out/open_kick
benches/run_deck benches/loop_open.sp -c "$corner" -o "$ko" -p band="$band" -p trim="$trim" -p vd0="$vd0" \
  -p tstop=14e-9 -p trst="$trst" ||
  { echo "loop: the kick run (benches/loop_open.sp) failed at $corner; see $ko/loop_open.log" >&2; exit 1; }
kf=$ko/loop_open.txt
# the corner's supply, from the run's header (signoff's, or run_deck's by hand)
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$ko/header.spice")
half=$(awk -v v="$vdd" 'BEGIN { if (!(v > 0)) exit 1; print v / 2 }') ||
  { echo "loop: no vdd in $ko/header.spice" >&2; exit 1; }
bias_nodes=('v(x1.vbp)' 'v(x1.vbn)' 'v(x1.xvco.xcore.bt)')
read -r vbp0 vbn0 bt0 < <(awk -v names="${bias_nodes[*]}" 'NR == 1 { k = split(names, nm, " ")
  for (j = 1; j <= k; j++) for (i = 1; i <= NF; i++) if ($i == nm[j]) c[j] = i
  for (j = 1; j <= k; j++) if (!c[j]) exit 1; next }
  NR == 2 { for (j = 1; j <= k; j++) printf "%s ", $c[j]; print ""; exit }' "$kf") ||
  { echo "loop: no taps or bt in the kick run ($kf)" >&2; exit 1; }
[ -n "$bt0" ] || { echo "loop: no operating point in the kick run ($kf)" >&2; exit 1; }
kicks=()
for w in "3e-9 6e-9" "9e-9 14e-9"; do
  read -r wa wb <<< "$w"
  tp=$(mean_of "$kf" 'v(x1.vtp)' '' "$wa" "$wb"); tn=$(mean_of "$kf" 'v(x1.vtn)' '' "$wa" "$wb")
  zp=$(mean_of "$kf" 'v(x1.xlf.zp)' '' "$wa" "$wb"); zn=$(mean_of "$kf" 'v(x1.xlf.zn)' '' "$wa" "$wb")
  bp=$(mean_of "$kf" 'v(x1.vbp)' '' "$wa" "$wb"); bn=$(mean_of "$kf" 'v(x1.vbn)' '' "$wa" "$wb")
  bg=$(mean_of "$kf" 'v(x1.xvco.xcore.bt)' '' "$wa" "$wb")
  kicks+=("$(awk -v tp="$tp" -v tn="$tn" -v zp="$zp" -v zn="$zn" -v bp="$bp" -v bn="$bn" -v bg="$bg" \
    -v p0="$vbp0" -v n0="$vbn0" -v g0="$bt0" \
    'BEGIN { printf "%.6e %.6e %.6e %.6e %.6e", (tp - tn) - (zp - zn), (tp + tn - zp - zn) / 2, bp - p0, bn - n0, bg - g0 }')")
done
read -r kd kc kbp kbn kbt < <(awk -v a="${kicks[0]}" -v b="${kicks[1]}" 'BEGIN {
  n = split(a, q1); split(b, q2)
  for (i = 1; i <= n; i++) {
    k = q1[i]
    if (q1[i] * q2[i] > 0 && q1[i] * q1[i] > q2[i] * q2[i]) k = q1[i] * exp(log(q1[i] / q2[i]) * 4.5 / 7)
    printf "%.6e ", k
  }
  print "" }')
awk -v d="$kd" -v c="$kc" -v p="$kbp" -v n="$kbn" -v g="$kbt" \
  'BEGIN { exit !(d * d < 0.01 && c * c < 4e-4 && p * p < 4e-4 && n * n < 4e-4 && g * g < 4e-4) }' ||
  { echo "loop: the kicks of the kick run are out of range (vd $kd, cm $kc, taps $kbp $kbn, bt $kbt V; $ko)" >&2; exit 1; }
echo "open_loop_kick_vd_mv = $(awk -v k="$kd" 'BEGIN { printf "%.3f", k * 1e3 }')"
echo "open_loop_kick_cm_mv = $(awk -v k="$kc" 'BEGIN { printf "%.3f", k * 1e3 }')"
echo "open_loop_kick_vbp_mv = $(awk -v k="$kbp" 'BEGIN { printf "%.3f", k * 1e3 }')"
echo "open_loop_kick_vbn_mv = $(awk -v k="$kbn" 'BEGIN { printf "%.3f", k * 1e3 }')"
echo "open_loop_kick_bt_mv = $(awk -v k="$kbt" 'BEGIN { printf "%.3f", k * 1e3 }')"
# 2b. the settled run (22 ns, topen), each kicked node preset its kick short of its place (C1 at
#     vd0), counted from the second feedback edge to the last; the lines' mean vd over those
#     whole periods and its drift (the last period's mean less the first's), the taps'
#     spread and bt against their operating point; the figure is the count brought to vd0
#     by step 1's Kv (the lines' mean within about 2 mV of vd0: the pump, held in reset,
#     leaves a few tens of nA through R at ff_cold).
settled=(-p band="$band" -p trim="$trim" -p vd0="$vd0" -p kd="$kd" -p kc="$kc" -p biasic=1
  -p vbp_ic="$(awk -v v="$vbp0" -v k="$kbp" 'BEGIN { printf "%.6f", v - k }')"
  -p vbn_ic="$(awk -v v="$vbn0" -v k="$kbn" 'BEGIN { printf "%.6f", v - k }')"
  -p bt_ic="$(awk -v v="$bt0" -v k="$kbt" 'BEGIN { printf "%.6f", v - k }')")
mkdir -p "$out/open_loop"
echo "${settled[*]}" > "$out/open_loop/presets.txt"   # the start, for a longer run by hand
benches/run_deck benches/loop_open.sp -c "$corner" -o "$out/open_loop" "${settled[@]}" \
  -p tstop="$topen" -p trst="$trst" ||
  { echo "loop: the open-loop run (benches/loop_open.sp) failed at $corner; see $out/open_loop/loop_open.log" >&2; exit 1; }
of=$out/open_loop/loop_open.txt
"$meas" edges "$of" --col 'v(fb)' --level "$half" --from "$trst" > "$out/open_loop/fb_edges.txt" ||
  { echo "loop: no feedback edge in the open-loop run ($out/open_loop)" >&2; exit 1; }
# the counted edges: the second on (reset to the first is a partial count)
read -r ea eb el ez < <(awk '$1 == "edge" && ++n >= 2 { t[++m] = $3 } END { if (m < 3) exit 1; print t[1], t[2], t[m - 1], t[m] }' \
  "$out/open_loop/fb_edges.txt") ||
  { echo "loop: fewer than four feedback edges in the open-loop run ($out/open_loop/fb_edges.txt)" >&2; exit 1; }
"$meas" freq "$of" --col 'v(fb)' --level "$half" \
  --from "$(awk -v t="$ea" 'BEGIN { print t - 1e-12 }')" --to "$(awk -v t="$ez" 'BEGIN { print t + 1e-12 }')" \
  > "$out/open_loop/freq.txt" || { echo "loop: pllmeasure freq failed on $of" >&2; exit 1; }
f1=$(awk -v f="$(fig freq_hz "$out/open_loop/freq.txt")" 'BEGIN { printf "%.6e", 30 * f }')
vdm=$(mean_of "$of" 'v(x1.vtp)' 'v(x1.vtn)' "$ea" "$ez")
vdd1=$(mean_of "$of" 'v(x1.vtp)' 'v(x1.vtn)' "$ea" "$eb")
vdd2=$(mean_of "$of" 'v(x1.vtp)' 'v(x1.vtn)' "$el" "$ez")
spr=$(mean_of "$of" 'v(x1.vbp)' 'v(x1.vbn)' "$ea" "$ez")
btm=$(mean_of "$of" 'v(x1.xvco.xcore.bt)' '' "$ea" "$ez")
fe=$(awk -v f="$f1" -v k="$kv" -v v="$vd0" -v m="$vdm" 'BEGIN { printf "%.6e", f - 7.5e9 + k * 1e6 * (v - m) }')
vd1=$(awk -v v="$vd0" -v e="$fe" -v k="$kv" 'BEGIN { printf "%.5f", v - e / (k * 1e6) }')
echo "open_loop_window_from_ns = $(awk -v t="$ea" 'BEGIN { printf "%.3f", t * 1e9 }')"
echo "open_loop_window_to_ns = $(awk -v t="$ez" 'BEGIN { printf "%.3f", t * 1e9 }')"
echo "open_loop_count_mhz = $(awk -v f="$f1" 'BEGIN { printf "%.3f", (f - 7.5e9) / 1e6 }')"
echo "open_loop_vd_mean_mv = $(awk -v m="$vdm" 'BEGIN { printf "%.3f", m * 1e3 }')"
echo "open_loop_vd_off_mv = $(awk -v m="$vdm" -v v="$vd0" 'BEGIN { printf "%.3f", (m - v) * 1e3 }')"
echo "open_loop_vd_drift_mv = $(awk -v a="$vdd1" -v b="$vdd2" 'BEGIN { printf "%.3f", (b - a) * 1e3 }')"
echo "open_loop_taps_off_mv = $(awk -v s="$spr" -v p="$vbp0" -v n="$vbn0" 'BEGIN { printf "%.3f", (s - (p - n)) * 1e3 }')"
echo "open_loop_bt_off_mv = $(awk -v m="$btm" -v g="$bt0" 'BEGIN { printf "%.3f", (m - g) * 1e3 }')"
echo "lock_band = $band"
echo "lock_vd_bench = $vd0"
echo "lock_vd = $vd1"
echo "preset_error_bench_mhz = $(awk -v f="$fe" 'BEGIN { printf "%.3f", f / 1e6 }')"

# 3. the pump and filter at the loop's lock point (Icp, the filter's half circuit with the
#    bank and wires on the lines, overlap, up/down mismatch, the pump bench's static phase
#    error there)
bash benches/pump_params.sh "$out/params" "$corner" "$band" "$vd1" "$trim" > "$out/params.txt" 2> "$out/params.err" || {
  cat "$out/params.err" >&2
  echo "loop: the pump and filter decks at the lock point failed (benches/pump_params.sh, $out/params)" >&2
  exit 1
}
cat "$out/params.txt"
bash benches/model_params.sh "$out/params.txt" "$out/model.params"

# 4. the ten reference cycles on transistors alone, from the kick run's second feedback
#    edge (the kick run starts as they do; the lock band from t = 0)
"$meas" edges "$kf" --col 'v(fb)' --level "$half" --from "$trst" > "$ko/fb_edges.txt" ||
  { echo "loop: no feedback edge in the kick run ($ko)" >&2; exit 1; }
fb2=$(awk '$1 == "edge" && ++n == 2 { print $3 }' "$ko/fb_edges.txt")
[ -n "$fb2" ] || { echo "loop: no second feedback edge in the kick run ($ko/fb_edges.txt)" >&2; exit 1; }
t10_ref=$(awk -v t="$fb2" 'BEGIN { printf "%.4e", t - 350e-12 }')
t10_pen=$(awk -v t="$t10_ref" 'BEGIN { printf "%.4e", t - 1e-9 }')
t10_end=$(awk -v t="$t10_ref" 'BEGIN { printf "%.4e", t + 45e-9 }')
benches/run_deck benches/loop_tr10.sp -c "$corner" -o "$out/tr10" -p band="$band" -p trim="$trim" -p vd0="$vd1" \
  -p tref0="$t10_ref" -p tpen="$t10_pen" -p trst="$trst" -p tstop="$t10_end" ||
  { echo "loop: the ten-cycle run (benches/loop_tr10.sp) failed at $corner; see $out/tr10/loop_tr10.log" >&2; exit 1; }
"$meas" tr10 "$out/tr10/tr10.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" \
  --tank 'v(x1.outp)' --tank-minus 'v(x1.outn)' --vd 'v(x1.vtp)' --vd-minus 'v(x1.vtn)' \
  --from "$t10_pen" --kv "$(awk -v k="$kv" 'BEGIN { print k * 1e6 }')"
"$meas" power "$out/tr10/tr10.txt" --col 'i(vdd)' --vdd "$vdd" \
  --from "$(awk -v t="$t10_end" 'BEGIN { print t - 20e-9 }')"

# 5. the settling run
# the fast-mode start: the preset offset for the lead's step at the table's lock point
build/bin/pllmodel fast-start "$out/model.params" "$out/lock_tuning/tuning.tsv" --step "$lead" --trim "$trim" \
  > "$out/fast_start.txt" || { echo "loop: pllmodel fast-start failed" >&2; exit 1; }
dvp=$(fig preset_offset_v "$out/fast_start.txt")
echo "fast_start_preset_mv = $(awk -v d="$dvp" 'BEGIN { printf "%.3f", d * 1e3 }')"
show fast_start_f_offset_mhz f_offset_mhz "$out/fast_start.txt"
show slow_pole_tau_us slow_pole_tau_us "$out/fast_start.txt"
if [ "$mode" = behavioural ]; then
  fstart=$(awk -v d="$(fig f_offset_mhz "$out/fast_start.txt")" 'BEGIN { printf "%.6e", 7.5e9 + d * 1e6 }')
  # the behavioural oscillator: 7.5 GHz at the table's lock vd, the table's Kv and Kcm there
  vdt=$(fig lock_vd "$out/lock_table.txt")
  osc=(-p band="$band" -p trim="$trim" -p vd0="$vdt" -p f0=7.5e9 -p dvp="$dvp"
       -p kv="$(awk -v k="$(fig kv_mhz_per_v "$out/lock_table.txt")" 'BEGIN { print k * 1e6 }')"
       -p kcm="$(awk -v k="$(fig kcm_mhz_per_v "$out/lock_table.txt")" 'BEGIN { print k * 1e6 }')"
       -p tref0="$tref0_place" -p trst="$trst")
  # placing run: ph0 = 0 to 1 ns after the first reference edge seen; fb's edges are the
  # oscillator's phase alone until the release, so moving them by s needs ph0 = -f s, f the
  # preset's frequency (7.5 GHz and the fast start's offset)
  run_cosim benches/loop_settle.sp place "${osc[@]}" -p ph0=0 \
    -p tstop="$(awk -v t="$tref0_place" 'BEGIN { print t + 57e-9 }')"
  release_and_ref "$out/place"
  "$meas" edges "$out/place/loop.txt" --col 'v(fb)' --level "$half" --from "$(awk -v t="$ref1" 'BEGIN { print t - 4e-9 }')" \
    > "$out/place/fb_edges.txt" || { echo "loop: no feedback edge in the placing run ($out/place)" >&2; exit 1; }
  ph0=$(awk -v r="$ref1" -v l="$lead" -v fo="$fstart" '$1 == "edge" { f = $3; exit }
    END { if (f == "") exit 1; s = r + l - f; while (s < 0) s += 4e-9; while (s >= 4e-9) s -= 4e-9; printf "%.5f", -fo * s }' \
    "$out/place/fb_edges.txt") || { echo "loop: no feedback edge before the first reference edge in $out/place" >&2; exit 1; }
  echo "osc_ph0_cycles = $ph0"
  start=$(date +%s)
  run_cosim benches/loop_settle.sp settle "${osc[@]}" -p ph0="$ph0" -p tstop="$tstop" -p timing=4
  end=$(date +%s)
  s=$out/settle
else
  # whole transistor loop: the placing run (benches/loop.sp up to just after the logic's
  # release, from the preset vd1) gives the feedback edges, which depend on the band
  # switch the logic makes 24 ns before the release: moving the reference by d moves that
  # switch by d, and the feedback edges after it by d k, k = 1 - T / Tb (T the lock
  # band's period, Tb band 4's). The reference is moved by the d (1 ps steps over
  # +/-2 ns) whose first edge seen leads the feedback edge after it by the lead; a check
  # run to that edge trims tref0 once by the step it shows.
  place_run() {  # place_run NAME TREF0: sets rel and ref1 of that run
    run_cosim benches/loop.sp "$1" -p band="$band" -p trim="$trim" -p vd0="$vd1" -p dvp="$dvp" -p tref0="$2" \
      -p tstop="$(awk -v t="$2" 'BEGIN { print t + 57e-9 }')" -p trst="$trst" -p timing=4
    release_and_ref "$out/$1"
  }
  place_run place "$tref0_place"
  p=$out/place
  "$meas" edges "$p/loop.txt" --col 'v(fb)' --level "$half" --from "$trst" --to "$rel" > "$p/fb_edges.txt" ||
    { echo "loop: no feedback edge before the release in the placing run ($p)" >&2; exit 1; }
  tref0=$(awk -v r0="$ref1" -v lead="$lead" -v t0="$tref0_place" -v band="$band" '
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
  place_run place2 "$tref0"
  p2=$out/place2
  "$meas" edges "$p2/loop.txt" --col 'v(fb)' --level "$half" --from "$ref1" > "$p2/fb_edges.txt" ||
    { echo "loop: no feedback edge after the first reference edge in the check run ($p2)" >&2; exit 1; }
  step2=$(awk -v r="$ref1" '$1 == "edge" { printf "%.2f", ($3 - r) * 1e12; exit }' "$p2/fb_edges.txt")
  echo "place_check_step_ps = $step2"
  tref0=$(awk -v t="$tref0" -v s="$step2" -v l="$lead" -v k="$k_pct" \
    'BEGIN { printf "%.5e", t + (s * 1e-12 - l) / (1 - k / 100) }')
  echo "tref0_ns = $(awk -v t="$tref0" 'BEGIN { printf "%.4f", t * 1e9 }')"
  start=$(date +%s)
  run_cosim benches/loop.sp settle -p band="$band" -p trim="$trim" -p vd0="$vd1" -p dvp="$dvp" -p tref0="$tref0" -p tstop="$tstop" \
    -p trst="$trst" -p timing=4
  end=$(date +%s)
  s=$out/settle
fi

# 6. figures
# en is the logic's from C3; the bench's hold ends at tref0 + 26 ns: the pin must never fall
awk -v v="$vdd" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(en)") c = i; if (!c) exit 2; next }
  $1 > 0.5e-9 && $c < 0.9 * v { printf "loop: the en pin fell to %.3f V at %.4g s\n", $c, $1 > "/dev/stderr"; exit 1 }' \
  "$s/loop.txt"
release_and_ref "$s"
t_rel=$rel
echo "release_ns = $(awk -v t="$t_rel" 'BEGIN { printf "%.3f", t * 1e9 }')"
# the trim pins from 1 ns after the release to the end: the code the logic's manual release
# took from CTRL (a pin off its level by more than 10 % of vdd, or no such column, fails)
awk -v v="$vdd" -v k="$trim" -v t0="$(awk -v t="$t_rel" 'BEGIN { print t + 1e-9 }')" '
  NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(trim0)") c0 = i; if ($i == "v(trim1)") c1 = i }
            if (!c0 || !c1) exit 2; w0 = v * (k % 2); w1 = v * int(k / 2); next }
  $1 >= t0 { n++; if ((($c0 - w0) ^ 2) ^ 0.5 > 0.1 * v || (($c1 - w1) ^ 2) ^ 0.5 > 0.1 * v) {
    printf "loop: the trim pins read %.3f / %.3f V at %.4g s, not code %d\n", $c0, $c1, $1, k > "/dev/stderr"; exit 1 } }
  END { if (!n) exit 3 }' "$s/loop.txt" ||
  { echo "loop: the trim pins after the release are not code $trim ($s/loop.txt)" >&2; exit 1; }
echo "trim_pins_code = $trim"
"$meas" phase "$s/loop.txt" --ref 'v(x1.ref)' --fb 'v(fb)' --level "$half" --from "$t_rel" \
  --last 50 --dump "$out/phase_error.txt" > "$out/phase.txt"
cat "$out/phase.txt"
# SHORT's windows run back to back from reset, about 200 ns each with the handover: reads
# from 450 ns after the release come from windows that started after it
"$meas" short "$s/logic.vcd" --clk d_clk --valid d_r15 --bits d_r4,d_r3,d_r2,d_r1,d_r0 \
  --from "$(awk -v t="$t_rel" 'BEGIN { print t + 450e-9 }')"
awk -v s="$((end - start))" -v t="$tstop" 'BEGIN { printf "seconds_per_us = %.1f\n", s / (t * 1e6) }'
if [ "$mode" = transistor ]; then echo "settle_on_transistors = 1"; else echo "settle_on_transistors = 0"; fi

# 7. the pump bench at the loop's lock vd against the loop's settled mean phase error
#    (final_error_ps, the mean of fb - ref over the last 50 reference cycles), and the
#    loop model from the settling run's own start: the corner's parameters from step 3
#    (benches/model_params.sh), the lock band's tuning table of step 1 (the model starts
#    at the table's lock point, 7.5 GHz, as the settling run does), the first measured
#    error as its step; model_error_pct compares the two sequences edge by edge.
spe_bench=$(fig static_phase_error_ps "$out/params/pump/pump.log") ||
  { echo "loop: the pump bench at the lock vd printed no static_phase_error_ps" >&2; exit 1; }
spe_loop=$(fig final_error_ps "$out/phase.txt")
echo "pump_spe_at_lock_ps = $spe_bench"
awk -v l="$spe_loop" -v b="$spe_bench" 'BEGIN { printf "spe_loop_minus_pump_ps = %.2f\n", l - b }'
e0=$(awk 'NR == 2 { print $2 }' "$out/phase_error.txt")
[ -n "$e0" ] || { echo "loop: no first phase error in $out/phase_error.txt" >&2; exit 1; }
build/bin/pllmodel step "$out/model.params" "$out/lock_tuning/tuning.tsv" \
  --step "${e0}e-12" --trim "$trim" --preset-offset "$dvp" --tstop "$tstop" --dump "$out/model_phase_error.txt" > "$out/model_step.txt" ||
  { echo "loop: the model's step run failed" >&2; exit 1; }
sed 's/^/model_/' "$out/model_step.txt"
build/bin/pllmodel agreement "$out/phase_error.txt" "$out/model_phase_error.txt" ||
  { echo "loop: the model comparison failed" >&2; exit 1; }
