# Measurement code

`pllmeasure` (model/, `make -C model`) reads ngspice `wrdata` files (`set wr_singlescale`,
`set wr_vecnames`: a header of vector names, then rows of numbers in SI units) and the
oscillator's tuning table, and prints `name = number`; a missing file or column, a garbled or
non-numeric line, decreasing time, too few edges or cycles, or an unknown option prints a
message on stderr, no figure, and exits 2. Crossings are interpolated linearly between
samples with hysteresis (`--hyst`: a crossing of the level counts once the signal has been
beyond the other side of level ± hyst), and `--minus` makes a column differential.
`edges` lists the crossing times; `freq` gives the frequency over whole periods between the
first and last rising crossing in `--from`..`--to` (`freq_hz`, `freq_ghz`, `period_ps`,
`cycles`); `phase` pairs each rising ref edge with the nearest rising fb edge (within half a
reference period) and takes e = t_fb − t_ref, positive when fb lags: `phase_step_ps` is |e| at
the first pair, `lock_error_ps` the largest |e| and `final_error_ps` the signed mean over the
last N pairs; `tuning` takes the rows at the table's most common vcm as the curves f_b(vd),
linear between rows, and gives the range within |vd| ≤ vdmax (`f_low_ghz`, `f_high_ghz`), the
least adjacent-band overlap as a share of the larger span (`band_overlap_pct`, negative for a
gap), the mean step and least span, the band reaching the target with the smallest |vd| with
that vd and its slope (`lock_band`, `lock_vd`, `kv_mhz_per_v`), the mean slope at vd = 0
(`kv0_mhz_per_v`), and Kcm as the least-squares slope of f over vcm at vd = 0 (`kcm_mhz_per_v`,
`kcm_over_kv` against the same band's slope at vd = 0); `spur` resamples vd = p − n and
vc = (p + n)/2 uniformly over the largest whole number of reference periods after `--from`,
takes their amplitudes at k·fref (k = 1..5), bounds the deviation by
df_k = |Kv·Vd_k| + |Kcm·Vc_k| and gives the narrow-band FM sideband 20·log10(df_k / (2k·fref))
(`ref_spur_dbc`, `spur_h2_dbc`..`spur_h5_dbc`, `spur_worst_dbc`, `vd_ripple_mv`, `vc_ripple_mv`);
`overlap` gives, per reference cycle between up's first and last rising edge, the time up and
dn are both high and each one's high time; `power` is −VDD times the time-weighted mean supply
current (its sign kept), and `mean` the time-weighted mean of a column. `loopcalc` evaluates
the third-order loop as written: Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2))),
G(s) = diff·Icp·Z(s)·Kv/s, H(s) = G(s)/(1 + G(s)/N), and prints the −3 dB frequency and peak of
|H/N|, the unity-gain frequency and phase margin of G/N, the zero and the third pole; the plan's
loop (26 µA a line, 38 kΩ, 18 pF, 0.6 pF, 200 MHz/V, N = 30, diff = 2) gives 2.91 MHz and
0.79 dB. `make -C model test` runs the cases of model/tests/ on signals with known answers.

The transistor loop's counts (`model/loopcount.hpp`): `short` reads a VCD of the loop's
digital nodes (ngspice `eprvcd`) and, at each rising edge of `--clk` after `--from`, the
logic's SHORT register port as it stood just before the edge: its valid bit (`--valid`) and
count bits (`--bits`, most significant first, every one known); `divider_count_error` is
the count less `--expect` (8: fb_mon rising edges in 16 clk_logic cycles at lock) of largest
magnitude over the valid reads, with `short_count_last`, `short_reads` and
`short_changes`. `tr10` takes, for each of the first `--cycles` (10) reference edges after
`--from`, the paired feedback edge (e = t_fb − t_ref), the tank's rising zero crossings
between that feedback edge and the next (`tr10_count_error`: that count less `--n`, 30, of
largest magnitude) and the move of vd across the cycle's pump pulse, each side a mean over
an even number of whole tank cycles within `--window` before the earlier edge less
`--guard` and after the later edge plus `--settle`; `tr10_correction_ok` is 1 when every
cycle whose |e| is over `--min-error` moves vd the way that cancels e with the sign of
`--kv` (a lagging fb needs a faster oscillator). The cases in model/tests/test_loopcount.cpp
give VCDs and waveforms with known counts and signs, counts one off either way, swapped
edges, a wrong Kv sign, and missing or garbled files, which must fail.
