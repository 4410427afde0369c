#!/usr/bin/env bash
# blocks: the block benches at one corner, through signoff's header and netlist.
#   1. the oscillator's tuning (benches/tuning.sh: the lines on the loop filter, as in the
#      loop): all eight bands at vd = +/-0.7 V, the lock band at all nine rows and its
#      neighbours at vd = 0, the lock band at vd = 0 with the common mode moved +/-50 mV,
#      and its supply pushing at the lock point; pllmeasure tuning gives f_low_ghz,
#      f_high_ghz, band_overlap_pct, Kv and Kcm (and step_mhz, span_mhz, kv0_mhz_per_v from
#      the rows there are: kv0 is the mean slope at vd = 0 over the lock band's nine rows
#      and the other bands' ends); tuning.sh gives pushing_mhz_per_v and
#      pushing_over_kv_pct (pushing / Kv at the lock point x 100);
#      the settled check: the run of the table's row at the lock point (tuning.sh's
#      late<band>-at, preset at the lock vd less the late rows' offset) goes on to 150 ns
#      and is counted again over its last 10 ns with the lines' mean there; that count less
#      the table at that vd (settled_error_mhz, settled_vd). The table's row at the lock
#      point is the same run's 52-60 ns count, so the check compares the run's settled
#      frequency with its own 52-60 ns count carried along the table's slope to the vd the
#      lines hold at 140-150 ns (4.8 mV lower at tt in osc_tune.sp's header run): it checks
#      that the 52-60 ns window reads the settled oscillator (the lines, the bridge taps
#      and the tail's gate bt settled), which is what the table relies on at the lock
#      point. That is not circular: the 140-150 ns count is no input of the table, and a
#      drift left in the late window shows in it in full. A second 150 ns run preset at the
#      table's lock vd itself (as before) added only another start, some 6 mV of preset
#      away on the same deck and band, for a 60 ns run more (107 s at tt in CI). When
#      tuning.sh ran no row at the lock point (a late row within 20 mV of it) the check
#      runs a 150 ns point of its own there, counted alike;
#   2. the feedback chain's margin (benches/div_margin.sh: the highest input frequency that
#      still divides by exactly 30, driven at the least swing of the tuning table, by
#      bisection that goes on until the row's 5 % is decided): div_fmax_ghz, div_duty_pct
#      (ck3g75 at 7.5 GHz) and div_margin_pct = 100 x (div_fmax / f_high - 1), f_high from
#      step 1 of this run;
#   3. the pump-current trim code the logic sets at the lock point (pllmodel trim-code on
#      the table: the lock band's count at vd = 0); detector, pump and filter at the lock
#      point at that code (benches/pump_params.sh: the pump's
#      current, the filter's half circuit fitted with the bank and wires on the lines, the
#      overlap and up/down mismatch, the balance offset), then benches/spur.sp at that
#      balance; pllmeasure spur turns the control lines' ripple into the reference spur
#      with that Kv and Kcm;
#   4. the loop model at this corner (bw_mhz, bw_window_mhz, peaking_db, lock_time_us;
#      below), then the loop's jitter estimate from the oscillator's phase noise (step 1's
#      settled run) and the pump's, filter's, reference buffer's, dividers' and bridge
#      taps' .noise (jitter_ps, an estimate; below);
#   5. step 1's table as build/osc/CORNER.tsv, and the committed copy that the pump and
#      loop benches read (benches/osc/CORNER.tsv) against it (below).
# With SIGNOFF_SEED set (the spur's mismatch row) it runs only the decks the spur
# needs: the lock band's rows either side of its lock point with its common-mode points
# (tuning.sh kv, from the corner's kept table: its band and first estimate of the lock
# point), the pump's balance and the spur deck.
# Every deck runs after the one before (one core: signoff runs benches side by side).
# Time, signoff sim at 8973918, one core beside other runs, tt / ss_hot / ff_cold: 15.6 /
# 19.0 / 18.9 minutes. The tuning 12.0 / 11.3 / 13.9 (ff_cold with blocks.sh's own settled
# point), of it the lock band's late rows 6.5 / 6.8 / 9.3: the two rows over 52-60 ns 3.1 /
# 2.8 / 2.9, the lock-point row's run on to 150 ns 3.4 / 4.0, at ff_cold a third late row
# 1.6 and the settled point 4.8; the divider margin 1.2 / 4.6 / 1.5 (two runs, six at
# ss_hot); the pump's parameters 0.5-0.7; the spur deck 0.8-1.3; the jitter decks 0.8-1.1
# and the oscillator's .noise 0.2-0.3. ngspice's own times (rusage): the kit's models and
# the cells are read in 0.5-0.9 s a run (21-24 runs); the rest is analysis, nine tenths
# of it the devices' evaluation at the transients' fixed steps, so that only fewer or
# shorter transients would cut more, and each of those moves a figure that a row reads.
# The noise decks keep only what they read (f2a3b9c; benches/div_noise.sp's head): the
# jitter decks 39 / 45 / 38 s and the oscillator's .noise 9 / 12 / 13 s against 45 / 63 /
# 68 and 14 / 16 / 16 s at 8973918, every figure and file the same; the whole bench 17.0 /
# 20.0 / 20.7 minutes then, its other decks 8-13 % slower on the machine.
# Run by hand: SIGNOFF_CORNER=tt bash benches/blocks.sh (uses benches/run_deck's header).
set -euo pipefail
source benches/command_env.sh blocks

if [ -n "${SIGNOFF_SEED:-}" ]; then
  # one band: its lock point, Kv and Kcm (with this sample's varactors and rppd)
  bash benches/tuning.sh "$out/tuning" "$corner" kv "benches/osc/$corner.tsv"
  "$meas" lock "$out/tuning/tuning.tsv" > "$out/tuning.txt"
else
  bash benches/tuning.sh "$out/tuning" "$corner"
  "$meas" tuning "$out/tuning/tuning.tsv" > "$out/tuning.txt"
fi
cat "$out/tuning.txt"
kv=$(fig kv_mhz_per_v "$out/tuning.txt")
kcm=$(fig kcm_mhz_per_v "$out/tuning.txt")

if [ -z "${SIGNOFF_SEED:-}" ]; then
  # the settled check: a point of the lock band counted over 140-150 ns with the lines' mean
  # over the same 10 ns (settled to within about 0.3 mV of vd), less the table at that vd
  # (pllmeasure settled). The point is the run of the table's row at the lock point
  # (tuning.sh's late<band>-at: counted over 52-60 ns for the table, and on to 150 ns for
  # this), else, when tuning.sh ran no such row (a late row within 20 mV of the lock vd),
  # a 150 ns osc_tune.sp run of its own preset at the table's lock vd, counted alike
  sband=$(fig lock_band "$out/tuning.txt")
  sdir=$out/tuning/late$sband-at
  if [ -f "$sdir/osc_tune.sp" ]; then
    grep -qx '\.param tset2=140n' "$sdir/osc_tune.sp" && grep -qx '\.param tend2=150n' "$sdir/osc_tune.sp" ||
      { echo "blocks: $sdir was not counted over 140-150 ns" >&2; exit 1; }
  else
    sdir=$out/settled
    benches/run_deck benches/osc_tune.sp -c "$corner" -o "$sdir" -p band="$sband" -p vdmax=0 \
      -p vdpt="$(fig lock_vd "$out/tuning.txt")" -p tset=52n -p tend=60n -p tset2=140n -p tend2=150n -p kicks=32 ||
      { echo "blocks: the settled point (benches/osc_tune.sp, $sdir) failed" >&2; exit 1; }
  fi
  spt=$(awk '/^tune2 / && NF == 9 { p = $5 " " $6 } END { if (p == "") exit 1; print p }' "$sdir/osc_tune.log") ||
    { echo "blocks: the settled point ($sdir) printed no tune2 line with the lines' mean" >&2; exit 1; }
  "$meas" settled "$out/tuning/tuning.tsv" --band "$sband" --vd "${spt#* }" --f "${spt% *}" > "$out/settled.txt"
  cat "$out/settled.txt"
  # ---- the oscillator's phase noise, an ESTIMATE (benches/osc_noise.sh): the settled run's
  # 32 charge kicks give the ISF, its frozen points the devices' .noise (benches/osc_noise.sp,
  # one run); osc_pn_estimate_* and isf_* figures, and osc_noise/vco.psd for pllmodel
  # jitter's `vco` source
  bash benches/osc_noise.sh "$sdir" "$out/osc_noise" "$corner" > "$out/osc_noise.txt" ||
    { echo "blocks: the oscillator's phase noise (benches/osc_noise.sh on $sdir) failed" >&2; exit 1; }
  cat "$out/osc_noise.txt"
  # ---- end of the oscillator's phase noise
  # supply pushing at the lock point
  show pushing_mhz_per_v pushing_mhz_per_v "$out/tuning/figures.txt"
  show pushing_over_kv_pct pushing_over_kv_pct "$out/tuning/figures.txt"
  # the divider chain's margin over this corner's highest frequency, at the least swing
  amp=$(awk -v a="$(fig amp_diff_min_v "$out/tuning/figures.txt")" 'BEGIN { printf "%.3f", a / 2 }')
  fhigh=$(awk -v h="$(fig f_high_ghz "$out/tuning.txt")" 'BEGIN { printf "%.6e", h * 1e9 }')
  bash benches/div_margin.sh "$out/div_margin" "$corner" "$amp" "$fhigh" > "$out/div_margin.txt"
  fmax=$(fig div_fmax_ghz "$out/div_margin.txt")
  echo "div_fmax_ghz = $fmax"
  show div_duty_pct div_duty_pct "$out/div_margin.txt"
  show div2_power_mw div2_power_mw "$out/div_margin.txt"
  show cml2cmos_power_mw cml2cmos_power_mw "$out/div_margin.txt"
  awk -v f="$fmax" -v h="$(fig f_high_ghz "$out/tuning.txt")" \
    'BEGIN { if (h <= 0) exit 1; printf "div_margin_pct = %.2f\n", 100 * (f / h - 1) }'
fi

# the pump and filter at the lock point: the loop model's parameters (icp_ua, r_kohm, c1_pf,
# c2h_pf, overlap_ps, updn_mismatch_pct; with SIGNOFF_SEED only the pump's balance), then
# the spur at the pump's balance: the offset of the spur deck's sources at which
# benches/pump.sp finds zero net charge, with the lines, both C1 and the bank at the lock
# point
band=$(fig lock_band "$out/tuning.txt")
vdl=$(fig lock_vd "$out/tuning.txt")
# the pump-current trim code the logic sets at this lock point: from the lock band's count at
# vd = 0 (pllmodel trim-code on the table; page "Pump-current trim"), the count it rounds to
build/bin/pllmodel trim-code "$out/tuning/tuning.tsv" > "$out/trim_code.txt" ||
  { echo "blocks: pllmodel trim-code failed on $out/tuning/tuning.tsv" >&2; exit 1; }
trim=$(fig trim_code "$out/trim_code.txt")
sed 's/^/lock_/' "$out/trim_code.txt" | grep -v '^lock_lock_band'
if [ -n "${SIGNOFF_SEED:-}" ]; then
  bash benches/pump_params.sh "$out/params" "$corner" "$band" "$vdl" "$trim" balance > "$out/params.txt"
else
  bash benches/pump_params.sh "$out/params" "$corner" "$band" "$vdl" "$trim" > "$out/params.txt"
fi
cat "$out/params.txt"
dt=$(fig spur_offset_ps "$out/params.txt")
benches/run_deck benches/spur.sp -c "$corner" -o "$out/spur" -p dt_ps="$dt" -p vd0="$vdl" -p band="$band" -p trim="$trim"
"$meas" spur "$out/spur/spur.txt" --p 'v(vtp)' --n 'v(vtn)' \
  --kv "$(awk -v k="$kv" 'BEGIN { print k * 1e6 }')" \
  --kcm "$(awk -v k="$kcm" 'BEGIN { print k * 1e6 }')" --fref 250e6

# 4. the loop model at this corner (build/bin/pllmodel around the Verilated logic): its
#    parameters from step 3 (benches/model_params.sh) and the tuning table of step 1.
#    bw_mhz and peaking_db: the third-order closed-loop response at the lock point and at
#    both ends of the half-band window the band search can leave, Kv the slope of the
#    table's monotone cubic there, each point with the pump at every trim code that the
#    logic's count can read there (pllmodel trim: the counts within one of the point's
#    own): bw_mhz the one of the least and the most bandwidth over those that lies nearer
#    its limit, peaking_db the largest; bw_window_mhz the same over a scan of the whole
#    window (41 dies evenly in vd between its ends, each at every code its count can
#    read: the code steps inside the window); the trim's other figures and the untrimmed
#    response (code 1) are printed as model_trim_* and model_*; lock_time_us: from reset,
#    through the logic's band search and its trim, to the lock flag.
if [ -z "${SIGNOFF_SEED:-}" ]; then
  bash benches/model_params.sh "$out/params.txt" "$out/model.params"
  bash benches/model_figures.sh "$out" "$out/model.params" "$out/tuning/tuning.tsv"

  # 6. the loop's jitter, an ESTIMATE (benches/jitter.sh, page "Jitter estimate"): the
  #    free-running oscillator's phase noise from step 1's settled run (osc_noise/vco.psd:
  #    its ISF and .noise at its frozen points), the pump's and filter's, the reference
  #    buffer's, the dividers' and the bridge taps' (v(vbp, vbn), which tunes the
  #    oscillator as -vd does) .noise at the lock point, each shaped by the loop model
  #    at this corner (the parameters of step 4, the trim code of step 3) and integrated
  #    from 10 kHz to 100 MHz: jitter_ps, and each source's share and the output's phase
  #    noise (jitter_estimate_*, phase_noise_estimate_*), and the taps' density at 1 MHz
  #    (taps_noise_v_rthz_1mhz); the decks one after another
  JITTER_JOBS=1 bash benches/jitter.sh "$out/jitter" "$corner" "$out/model.params" "$out/tuning/tuning.tsv" \
    "$trim" "$out/osc_noise/vco.psd" > "$out/jitter.txt" ||
    { echo "blocks: the jitter estimate (benches/jitter.sh) failed; see $out/jitter" >&2; exit 1; }
  for f in jitter_estimate_vco_ps jitter_estimate_ref_ps jitter_estimate_div_ps jitter_estimate_pump_ps \
           jitter_estimate_res_ps jitter_estimate_taps_ps taps_noise_v_rthz_1mhz \
           phase_noise_estimate_1mhz_dbc phase_noise_estimate_10mhz_dbc jitter_ps; do
    show "$f" "$f" "$out/jitter.txt"
  done
fi

# 5. this corner's tuning table for the benches that read it (the pump bench's lock point and
#    trim code, the loop bench's lock point, Kv, Kcm and model table). Those benches read
#    the committed table benches/osc/CORNER.tsv, written by benches/osc_tables.sh (make
#    osc-tables) from build/osc/CORNER.tsv, which this step writes: step 1's table under a
#    note of where it comes from. The committed table against this run's (pllmeasure
#    same-table: rows matched by band, nominal vcm and preset vd): osc_table_rows_missing
#    (rows of either with no partner) and osc_table_df_mhz (the largest frequency
#    difference over the rest), rows of the project's own. The same decks, header and
#    cells give the same numbers, so both are 0 until the oscillator, its bias, its loads,
#    the filter or a deck they share changes; then CI fails them until the tables are
#    written again. A missing committed table fails the bench. Mismatch samples do neither.
if [ -z "${SIGNOFF_SEED:-}" ]; then
  mkdir -p build/osc
  {
    echo "# GENERATED by the blocks bench (benches/blocks.sh: benches/tuning.sh all mode) at corner $corner."
    echo "# Kept as benches/osc/$corner.tsv by benches/osc_tables.sh (make osc-tables); the pump and"
    echo "# loop benches read that copy, and the blocks bench compares it with its own in every run."
    cat "$out/tuning/tuning.tsv"
  } > "build/osc/$corner.tsv"
  kept=benches/osc/$corner.tsv
  [ -f "$kept" ] || { echo "blocks: no committed tuning table $kept (make osc-tables)" >&2; exit 1; }
  "$meas" same-table "$out/tuning/tuning.tsv" --kept "$kept" > "$out/same_table.txt" ||
    { echo "blocks: pllmeasure same-table failed on $kept" >&2; exit 1; }
  show osc_table_rows_missing same_table_rows_missing "$out/same_table.txt"
  show osc_table_df_mhz same_table_df_mhz "$out/same_table.txt"
  show osc_table_dvd_mv same_table_dvd_mv "$out/same_table.txt"
fi
