# Design failures

Each entry: what failed, why, what changed. Figures name the run that showed them.

## CI over its hour: the whole transistor loop as the settling run
- **What failed:** `.ci/run` on a clean clone took 137 minutes (8233 s), over CI's limit
  of 120 and the 60 the project allows itself: the loop bench ran 51-53 minutes a corner
  (2660-2742 s of simulation per us of loop for its 850 ns settling run, with two placing
  runs of 61 ns before it), the blocks bench and the pump bench ran their decks side by
  side inside each run (three pump decks at once, the lock band's tuning and the pump
  decks beside the loop), so eight signoff runs put 20 or more ngspice processes on the
  8 cores, and a fault that reruns the blocks bench at three corners took the faults
  phase to 37.5 minutes.
- **Why:** the steered pump (87 devices against 24) and the bias's repair (66 against 29)
  raised the whole loop's device count by about 40 %, and each 2.4 ps step of it costs 3.2
  Newton iterations of PSP103 loads (20 ns of `benches/loop.sp` at tt: 8420 steps, 27 244
  iterations, 51.5 s of device loads in 61.6 s; looser vntol, abstol or reltol changed
  the iterations by under 3 %). A settling run of 1 us on it alone is 45-50 minutes.
- **Change:** the loop bench's settling run is the specification's second way: the
  detector, pump, filter, bias, bridge and clock dividers as transistors around a
  behavioural oscillator and /30 fitted to the lock band's table at the corner
  (`benches/loop_settle.sp`, 1 us in about 6 minutes at tt), and ten reference cycles on
  transistors alone started in lock (`benches/loop_tr10.sp`) for the count, the sign of
  the correction and the power; the whole transistor settling run stays a make target
  (`make loop-transistor`). Every bench now runs its decks one after another on one core:
  the pump bench by charge balance, one transient a control voltage; the blocks bench with
  the band ends in one run and the lock band's rows only where a row needs them. `.ci/run`
  on a clean clone then took 43.8 minutes (2628 s, commit 17ae2f6): the loop 13.5-14.5
  minutes a corner, the spec phase 26.8, the faults 15.4 (README, bench table).

## Loop gain twice the plan's with a differential pump at 52 uA a line
- **What failed:** the plan's half circuit (Icp 52 uA, R 38 kohm, C1 18 pF, C2 0.6 pF,
  Kv 200 MHz/V per volt of vtp - vtn, N 30) gives 2.9 MHz and 0.8 dB from the
  third-order response; built as a differential pump putting 52 uA into each line, the
  same values give 5.9 MHz and 0.6 dB, over the 3.9 MHz limit (hand calculation of
  G(s) = 2 Icp Z_half(s) Kv / s, H = G/(1 + G/N)).
- **Why:** the pump drives both lines, so vd = vtp - vtn = 2 Icp Z_half; the plan counted
  Kv per volt of vd but the half circuit's voltage is vd/2.
- **Change:** Icp is 26 uA a line (the bias makes it as (VDD/2)/R_ref), which restores the
  plan's loop gain with R, C1, C2 and Kv unchanged.

## Bandwidth over 3.9 MHz with the oscillator's measured Kv
- **What failed:** the oscillator's Kv at the lock point is 264 MHz/V at tt and 273 at
  ff_cold (186 at ss_hot, whose lock point sits at vd = +0.38 V), not the plan's 200; the
  third-order hand calculation with Icp 26 uA gives 3.93 / 2.71 / 4.11 MHz at tt / ss_hot /
  ff_cold, over the 3.9 MHz limit at two corners.
- **Why:** large-signal averaging makes the transient tuning steeper at vd = 0 than its mean
  (Kv at vd = 0 is 1.2 x the band's mean over +/-0.7 V).
- **Change:** Icp 22.4 uA a line (R_ref 26.9 kohm): 3.34 / 2.30 / 3.48 MHz, 0.73 / 0.81 /
  0.82 dB by hand calculation (`build/bin/loopcalc`, corner R and C from the kit's rppd and
  cmim corners, Kv from `benches/tuning.sh`). The model's rows will judge it.

## Bandwidth at the slow end of the lock window (D4)
- **What failed:** the loop model (`pllmodel response`, blocks bench) at the lock point and
  both ends of the half-band window the band search can leave, with the pump's current
  and the filter's half circuit from the pump and filter decks at the corner: before the
  bias's repair for the crossings, 1.70 MHz at ss_hot's upper end (Kv 144 MHz/V) and
  3.92 MHz at ff_cold's lock point (Kv 283), so no single Icp could hold 2.1-3.9 MHz
  (Kv spread 1.97 x against the 1.86 x that the window allows). After the repair (the
  oscillator's tail on a threshold over rppd, the taps' supply slope), with 22.4 uA:
  2.06 MHz at ss_hot's lock point (vd +0.33 V, Kv 173), 3.37 MHz at ff_cold's lower end
  (Kv 245): a spread of 1.64 x, inside the 1.86 x.
- **Why:** Kv falls along the varactors' C-V towards vd = +0.7 V, and Icp R follows VDD
  (Icp = (VDD/2)/R_ref), so slow devices at 1.14 V and a lock point high on the curve
  meet at ss_hot.
- **Change:** Icp 24.2 uA (R_ref 24.76 kohm), x 1.087, the factor that puts the least and
  the most bandwidth equally far inside the limits: 2.25 and 3.67 MHz by the model on the
  same tables and parameters with Icp scaled (peaking 0.89-1.05 dB); no blocks or loop
  run has been made with 24.2 uA yet. The pump-current trim from the band search's count
  was not built then; by this model estimate it would not be needed at these corners (it
  is now, with Kv read smoothly and at the crossings: the entry "Bandwidth over the window
  with Kv read smoothly").

## Bandwidth over the window with Kv read smoothly, and at the crossings (pump-current trim)
- **What failed:** with Kv read as the tuning curve's local slope instead of a chord, the
  loop model puts ss_hot's window high end at 1.96 MHz (vd +0.468 V, Kv 153 MHz/V), and the
  four crossings run 1.95-4.25 MHz over their windows: no single pump current serves the
  seven corners (page "Pump-current trim", runs blocks-trim and crossings-trim, model).
- **Why:** Kv falls from about 255-293 MHz/V near vd = -0.2 V to 150-210 MHz/V at the
  window's high end at every corner, so the window alone spreads the bandwidth by 1.3-1.6 x,
  and the corners' Kv and Icp R (VDD/2 over a ratio of rppd) add to it; the row allows
  1.86 x.
- **Change:** a 2-bit trim of the pump's mirror ((8 + code)/9 of the reference), set by the
  sequencer at the release from the kept band's search count against 512 (where in vd the
  loop will lock). By the model the lock point and both window ends then run 2.17-3.84 MHz
  at all seven corners, chord or smooth Kv (least margin 0.057 MHz). Still open: a die
  locking inside the window at ss_bcs (+0.14-0.29 V) or ff_wcs (+0.19 V) runs up to
  0.14 MHz (chord) or 0.02 MHz (smooth) outside, because at the same count the two
  corners' Kv differ by 1.3-1.6 x, which the count does not see; a two-point Kv count was
  weighed and set aside for its resolution (+-16-28 % with the search's window) and its
  lock time (about 52 us with a window long enough).

## Bandwidth under 2.1 MHz at ss_hot's window end with a smooth Kv
- **What failed:** with Kv read as the slope of the monotone cubic through the lock band's
  tuning rows instead of the chord of the two rows about the point, the loop model gives
  1.95 MHz at ss_hot's upper window end (vd +0.468 V, Kv 152.7 MHz/V against the chord's
  172.5) and 2.39 MHz at its lock point (vd +0.323 V, Kv 185.4 against 172.5): under the
  2.1 MHz of the bandwidth row. tt and ff_cold stay inside (2.47-3.60 and 2.69-3.75 MHz).
  Run: blocks bench at tt, ss_hot and ff_cold (schematic, nominal devices, commit a5249d3),
  then `pllmodel response` on the same tables and parameters with the smooth Kv (model).
- **Why:** Kv peaks near vd = -0.3 V (about 255-264 MHz/V at every corner) and falls by about a
  third from +0.28 to +0.49 V; the chord of those rows reads the segment's middle, so at
  a point near +0.49 V it was 13 % high. The pump's current as built follows the corner
  (20.1 uA at ss_hot, 29.3 at ff_cold), which the slow corner's falling Kv does not offset.
- **Change:** by the model, no single scale of the pump current as built holds all three
  corners (ss_hot needs x 1.072-1.177, ff_cold x 0.788-1.041). The 2-bit pump-current trim
  of the next entry, set by the logic from the band search's kept count, is now in the
  pump, the logic, the model and every bench that runs the pump (pump, blocks, loop), and
  the smooth Kv is the model's and pllmeasure's one reading of the table. On the settled
  tables (`signoff sim` of the blocks bench at tt, ss_hot and ff_cold, schematic, model):
  untrimmed (code 1) the worst of the three points would read 3.45 / 2.17 / 3.61 MHz; with
  the codes the count gives (0 / 2 / 2 at the lock points) the bandwidth row reads 3.07 /
  2.42 / 3.43 MHz and the window's scan (the new row bandwidth_window) 2.94-3.43 /
  2.42-3.06 / 2.89-3.70 MHz; peaking at most 0.88 / 0.85 / 0.94 dB. A 3-bit trim of 8 %
  steps was weighed (2.39-3.59 MHz by the model on the earlier tables) against the sources'
  headroom at the higher currents and not built.

## The transistor loop after the steered pump and the bias's repair
- **What failed:** the loop bench at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml
  loop --corner tt,ss_hot,ff_cold --samples 0`, schematic, Icp 22.4 uA) after the steered
  pump and the crossings' bias were merged: lock_error 74.9 / 118.4 / 22.7 ps (row
  +/-30), phase step 222 / 170 / 326 ps (row >= 200), model_error_pct 64 / 114 / 11 %
  (row +/-20); divider_count_error 0, tr10 count 0 and corrections right at every corner.
  At tt the phase error fell from +222 ps to -147 ps within 0.2 us and crept back (-58 ps
  at 0.83 us): a preset frequency error on the loop's slow pole.
- **Why:** the settling run's preset took a second secant step from the placing run's last
  three feedback periods before the release (place_error_mhz -19.3 / -15.3 / -2.9 MHz).
  Those periods are not the lock band's settled period: after the band switch at C4 the
  tank's period decays over tens of ns (4010, 4015, 4014, 4010, 4007 ps at tt; the lines
  moved by only +9 mV meanwhile), so the step moved the preset by +79 mV at tt the wrong
  way. A run from the open-loop run's vd alone (400 ns at each corner) settled, but from a
  phase step of 388 / 287 / 351 ps where 350 was aimed: the placement reckoned the
  feedback at 7.5 GHz after the release, and moving the reference moves the band switch
  and with it the feedback edges (by about 2 % of the move at tt, 3.5 % at ss_hot).
- **Change (benches/loop.sh):** the settling run starts from the open-loop run's trimmed
  vd; the placement runs the placing run's edges on at their last period, moves them by
  the band switch's share of the reference's move, and one check run to the first
  reference edge trims the reference once (check steps 278.8 / 238.8 / 269.8 ps); the lead
  is 270 ps, over the 200 ps row by more than the placement's error and no larger, since
  the overdamped loop's undershoot grows with the step. The same bench then gives phase
  steps 270.1 / 269.4 / 270.0 ps, lock_error 6.2 / 8.8 / 2.3 ps, model_error_pct -14.9 /
  +7.8 / -9.9 %, power 14.5 / 12.1 / 16.8 mW, divider and ten-cycle counts 0, corrections
  right (Icp 24.2 uA, div15's fb buffer; same command, schematic).
- **Still open (D2):** the loop's mean over its last 50 cycles less the pump bench at its
  lock vd is +6.6 / -9.3 / -3.8 ps against the review's 5 ps: at 850 ns the error still
  carries the step's tail (at ss_hot -25 ps at 0.3 us, -6.9 ps at 0.83 us). Row
  spe_agreement, on signoff/pending (first attempt; the second and third are under "The
  settled error against the pump bench").

## The settled error against the pump bench (D2, row spe_agreement)
- **What failed (second attempt):** the 1 us settling run on the behavioural oscillator
  read -6.90 / -4.29 / -10.21 ps against the pump bench at the lock vd (tt / ss_hot /
  ff_cold, CI at bb829c6); the model from the same start read -10.1 / -16.1 / -12.4 ps on
  the same cycles.
- **Why:** the step excites the overdamped loop's slow real pole, near the filter's zero
  (tau 0.61 / 0.73 / 0.46 us by the linearised loop), and its tail still carries 7-15 ps
  at 1 us; the last 50 cycles' mean is that tail and the static error together.
- **Change (third attempt):** the settling run starts on the loop's fast modes. The lines
  and both C1 are preset together dv off the lock point (no current through R while the
  detector is held, so the oscillator runs 2 Kv dv off 7.5 GHz), with dv from the slow
  pole's left eigenvector of the linearised loop (`pllmodel fast-start`,
  model/loop/fast_start.hpp): -6.8 / -8.0 / -10.6 mV a half circuit for the 270 ps step,
  -3.3 / -2.8 / -4.4 MHz. The model from that start settles to its static error within
  0.3 ps (model test fast_start_settles_to_the_static_error); the model's step run takes
  the same preset.
- **A trap on the way:** the first run with the offset changed nothing (-7.05 / ... at tt):
  the behavioural oscillator's phase departure d sits on 1 pF with 10 Gohm (rshunt) to
  ground, and the operating point put d where the leak cancels the offset's current, so
  the oscillator ran at 7.5 GHz at the preset vd (fb periods 4000.0 ps before the release
  where 4001.8 were due). `benches/loop_settle.sp` now sets d to 0 in its .ic.
- **Result of the fast start** (`signoff sim signoff/pll.toml loop --corner C --samples 0`,
  schematic): the error fell to its settled value by about 0.45 us and stayed there:
  last-50 means -0.66 / +9.44 / -0.23 ps against the pump bench's -1.25 / +1.87 /
  +2.28 ps, spe_loop_minus_pump_ps +0.59 / +7.57 / -2.52 ps: met at tt and ff_cold,
  missed at ss_hot, where the loop settled at +9.4 ps and the model (the bench's mismatch
  and overlap) at -1.1 ps.
- **Why ss_hot (found):** not the time step (10 ps steps read the same within 0.5 ps) nor
  the lines' DC leakage into the bank (an operating point of the bank alone at the lock
  vd: 36 pA, where 44 nA would be needed), but fb's edge. The behavioural /30 drove fb as
  a tanh through 200 ohm; the pump bench drives it through a copy of div15's output
  stages, and the detector's latches answer to the edge's shape (div15's fb buffer was
  tapered for this). The same settling run with those stages after the tanh (a scratch
  copy, ss_hot, 600 ns, the reference re-placed for their 0.3 ns): +1.9 to +3.0 ps.
- **Change:** `benches/behav/osc_div30.spice` ends in div15's own output as transistors
  (two inverters of the kit's inv_1 sizes to square the tanh, the flop C5's output stage
  with its clock device held on, the three tapered inverters, div15's 1.5 fF at fb).
  The loop bench then reads spe_loop_minus_pump_ps -0.01 / +0.72 / +0.53 ps (last-50 means
  -1.26 / +2.59 / +2.81 ps), lock_error 1.73 / 2.67 / 3.22 ps, model_error_pct +10.9 /
  +10.7 / +11.5 %, phase steps 272.0 / 271.7 / 272.8 ps: row spe_agreement met at every
  corner, at the third attempt (same command).
- **Still open, the whole transistor loop:** from the same fast start (`make
  loop-transistor` at tt, 850 ns, commit c184d0f) it had not settled: +25 ps at 0.3 us,
  then falling on the slow pole (+13.6 ps at 0.78 us), mean +14.4 ps over the last 50
  cycles against the model's -1.5 ps. Its lines sat 40 mV above the preset from 0.3 us on
  (vd -0.020 to -0.025 V against -0.063 V): the transistor oscillator in the settled loop
  runs about 10 MHz slower at a given vd than the 18 ns open-loop run (and the tuning
  table, counted at 8-11.6 ns) read it, so the preset is off by that and the slow pole
  carries it. The earlier "13 ps from the behavioural run" is this. Not yet found: why the
  oscillator drifts after its start (the bias settles over 0.3-0.4 us at the crossings).

## Static phase error over mismatch at ss_hot
- **What failed:** sample 8 read -34.1 ps (row +/-30;
  the other nine -29.1 to +9.5 ps; `pump` bench, 10 samples, ss_hot, Icp 22.4 uA): the
  spread of about +/-20 ps sat on a systematic -14 to -20 ps from fb's slow edge (see "Detector, pump and filter" below).
  **Change:** div15's tapered fb buffer moved the systematic part by about +11 ps; the same
  bench at ss_hot over 10 samples with Icp 24.2 uA reads -22.2 to +20.9 ps (`signoff sim
  signoff/pll.toml pump --corner ss_hot --samples 10`, schematic). The added devices change
  the random draw, so a sample number names a different set of mismatches than before.

## Oscillator
- **Coil coupling sign:** the two halves were written in opposite directions, so k
  subtracted (0.25 nH differential) and the tank ran at 11 to 23 GHz. Both halves are now
  written along the differential current (1.00 nH).
- **Tank capacitance half of need:** the first sizes (150 fF coupling, 50 fF units, 24 um
  pair) measured 210 fF and ran at 11 GHz against the 450 fF the coil needs. The bank and
  bridge were scaled about 2.3x, the pair widened, and 95 fF fixed added.
- **Varactor Q 2-10:** the kit's rf model puts gate and bulk resistance per device, and
  L = 0.5 um adds channel loss; the bank's Q was 6 at vd = 0. Single 1 um x 0.25 um
  fingers (m = 20) give Q 10 at the C-V turn and 28-40 away from it.
- **gm short:** a 24 um pair gave 10 mS (strong inversion), a start-up margin of about 2;
  96 um gives 18.4 mS (gm Rp/2 = 3.7 at tt, 3.5 at ss_hot).
- **A failed measure failed the run:** a dead tuning point printed "Error:" from its
  .meas; `osc_tune.sp` now counts crossings with vector operations and prints f = 0.

- **The tank moved with the band pins' source:** the bank's switch gates sat on the band
  pins, whose 2f common-mode ripple they carry; driven through the loop bench's 1 kohm the
  tank ran 3.4 MHz faster than from the tuning bench's ideal sources (band 3, tt, 18 ns
  runs of osc_tune with the loop's loads). A 20 kohm rppd now feeds each gate: both drives
  read alike and the swing is 1 % larger.
- **Tuning table 8.5-10 MHz slower than the loop at the same vd (D5):** besides the band
  pins, the tuning bench held the control lines with ideal sources, while the loop presets
  them and lets them float on the filter: when the tank starts, the varactors' mean charge
  moves vd by about +30 mV on the lines' 0.6 pF, which leaks into C1 over some 30 ns (tt:
  +5.8 MHz over 6-18 ns with the same loads). The tuning bench now drives the lines through
  the real filter (preset through 1 Mohm rhigh, pll_top's 40 fF of wire), loads the tank
  as pll_top does (the real cml2cmos and /15 on the /2), and counts over 8-11.6 ns, whose
  mean matches the loop's open-loop count (second to last feedback edge in 18 ns): the
  whole loop held open at the table's lock vd now runs -0.92 / +0.45 / -0.62 MHz from
  7.5 GHz at tt / ss_hot / ff_cold (loop.sh's steps 1-2 by hand). The price: 11.6 ns a
  point instead of 3.6, so the full table (five points a band, the lock band at nine)
  takes about 11 minutes at tt instead of 4.
- **The tuning bench's operating point did not converge** with the filter and the real
  /15 on it (gmin and source stepping failed); 10 Gohm from every node to ground (rshunt,
  as in the loop bench) carries it.

- **The tuning bench stopped at ff_hot:** in the band ends' run (`osc_tune.sp` over
  2-3.5 ns, `make crossings`), band 4 at vd = -0.7 V ended on a last step of 3e-24 s
  ("Timestep too small" at tstop, node vdd#branch), and with it the ff_hot tuning and
  model benches. The deck now runs 24 ps past its counting window and counts to tend; the
  ends at tt read the same to six figures, and ff_hot ran (`CORNERS=ff_hot
  BENCHES="tuning model" bash benches/crossings.sh`).

- **The tuning table read the oscillator before its lines settled:** `osc_tune.sp`
  counted each point over 8-11.6 ns (the rows between the band ends over 6-8 ns) and the
  table stood at the point's preset vd. When the tank starts, the varactors' mean charge
  lands on the lines (vd some 25-30 mV above the preset) and on the bridge taps (vbp - vbn
  about 6 mV down), and both drain over some 100 ns. At tt, band 3, preset at the table's
  lock vd of -66.8 mV: 7.50026 GHz over 8-11.6 ns with the lines really at -41.0 mV,
  7.49338 GHz over 140-150 ns at -65.0 mV (one 150 ns run of the deck, schematic): the
  settled oscillator ran 6.6 MHz slow at the table's lock vd, and the lock vd of
  `lock_vd.sh`, the pump bench's middle point, the loop model and the loop bench's
  behavioural oscillator and preset all inherited it. **Why:** the window was chosen to
  match the loop bench's 18 ns open-loop count, not the locked loop, whose lines and taps
  have long settled, and the table wrote the preset, not the vd the lines held.
  **Change:** each point stands at the lines' measured mean vd over its count, with the
  common mode's and the taps' means beside it (tuning.tsv: vd, vd_set, vcm_meas, vbp,
  vbn). On the measured vd alone the early counts still read the settled oscillator high
  (tt: +1.0 MHz at 8-11.6 ns, +1.1 at 6-8 ns, the taps and the tank still moving), so the
  lock band's two rows either side of the lock point are counted again over 52-60 ns.
  With those alone the settled check (`blocks.settled_error_mhz`: a 150 ns run preset at
  the table's lock vd, counted over 140-150 ns, less the table at the vd its lines hold
  there) read -0.00 / +1.17 / +0.36 MHz at tt / ss_hot / ff_cold (`signoff sim` blocks,
  schematic): at ss_hot the lock point (+0.34 V) lies between rows 0.21 V apart where the
  curve bends (chords 211, 181, 128 MHz/V over +0.16..+0.70 V), and the straight line
  between them reads 0.9 MHz low there. A third late row, at the lock point itself (none
  within 20 mV of a late row), mends it: -0.09 / +0.25 / +0.36 MHz. `lock_vd.sh` runs its
  secant on the measured vd and ends on a 52-60 ns point: lock vd -38.5 mV at tt (was
  -66.8). Kcm now takes each common-mode row against the curve at its own measured vd
  (the rows at vcm -/+ 50 mV hold vd 2 mV apart): 9.4 / 9.1 / 7.3 MHz/V. The blocks bench
  took 19.0 / 23.8 / 21.4 minutes at tt / ss_hot / ff_cold (`signoff sim`, three at once
  beside other benches; its time-out now 36 minutes), and every blocks row held.

- **Kick-preset short counts in place of the late rows read 0.6-0.7 MHz above the settled
  check (not taken):** the late rows (60 ns runs) and the 150 ns check are most of the
  blocks and loop benches' oscillator time, so the loop bench's open-loop way was tried on
  `osc_tune.sp`: one plain point at the lock point, counted over 3-6 and 9-14 ns, gave
  the start-up kicks (the lines' vd and common mode against C1's, the taps vbp and vbn
  and the tail's gate bt against their operating point, extrapolated to t = 0 as loop.sh
  does; tt, band 3: +35.2, -0.57, -3.50, +3.33, +1.70 mV), then 22 ns points with each
  of those nodes preset its kick short of its place (.ic, C1 at the preset), counted over
  6-14 ns (14-22 ns read the same within 0.05 MHz). Against the lock band's table (late
  rows, 52-60 ns) at the vd the lines held, the lock-point count read +0.54 / +0.89 /
  +1.08 MHz at tt / ss_hot / ff_cold (band 3 / 3 / 4, preset -38.5 / +334.5 / +286.5
  mV), where the settled check reads -0.09 / +0.23 / +0.36 MHz: the short counts stand
  0.63 / 0.66 / 0.72 MHz above the check's count, so a table of them would read the
  check at about -0.6 / -0.7 / -0.7 MHz, some 0.3 MHz of its 1 MHz left, and put the lock vd
  some 2 / 4.5 / 5.5 mV lower. At tt the rows at -0.14 V and 0 read +0.33 and +0.58 MHz
  against the table (Kv within about 1 %). (Points by hand with benches/run_deck on the
  schematic, a deck with those presets not kept; the table and the check from
  `signoff sim` blocks at 25d0fb5.) **Why:** the 150 ns count is not the settled
  oscillator. The tail's gate bt sits behind the mirror's 20 kohm and 5 pF (100 ns) and
  keeps part of its start-up kick: one 300 ns plain point at tt (band 3, preset -44.6 mV)
  read 7.49885 GHz at vd -42.82 mV over 140-150 ns and 7.49905 GHz at -43.08 mV over
  290-300 ns, 0.27 MHz higher at the same vd (Kv 248 MHz/V), while bt fell from 0.51255
  to 0.51228 V towards the 0.51206-0.51208 V that its source ibn_vco holds (a 60 ns point's
  means over 3-60 ns) and the bench's supply current from 11.881 to 11.858 mA; the
  kick-preset point drew 11.857 mA. At ss_hot likewise (band 3, preset +337.1 mV):
  7.50078 GHz at +337.37 mV over 140-150 ns, 7.50108 GHz at +337.18 mV over 290-300 ns,
  0.34 MHz higher at the same vd; 10.431 and 10.424 mA, the kick-preset point 10.420 mA.
  By that current the preset points stand where the
  oscillator ends (bt at its source's level), which the 150 ns count has not reached (an
  inference: no point was run past 300 ns, where the preset point still reads 0.36 MHz
  higher at the same vd); the late rows agree with the check because both carry the same
  unsettled bt. **Change:** none in the benches: the method would have to hold against
  the check with margin at every corner, and it does not, so the late rows and the 150 ns
  check stay. Open: a proof that follows bt to its end (a longer run, not run here) is
  needed before either the late rows or kick-preset counts can be judged to 0.3 MHz.

## Dividers and buffers
- **CML latches didn't hold:** a 6 um latch pair with 330 ohm loads (gm R near 1) and a
  2 um / 0.5 um mirror at 100 uA (tails in triode). Now 8 um latch pairs, 475 ohm loads,
  and a wider mirror at L = 0.3 um.
- **The divider sat balanced in simulation:** circuit and drive are exactly symmetric; the
  benches and the loop set the slave latch's state with .ic.
- **cml2cmos stopped at ss_hot:** at 1.14 V and 125 C an inverter at its switching point
  gains only 1-2 at 3.75 GHz, and the 0.34 V it received lost duty at each stage until
  ck3g75 stuck high. A differential version with cross-coupled inverters failed the same
  way, and a 16 um pair loaded the /2 through Cgd. Now a PMOS-mirror front end (0.6-0.8 V
  at its high-impedance output) coupled through 100 fF into a self-biased inverter: the
  chain divides by 30 at every corner at 7.5 GHz. At ss_hot with a 9.4 GHz tank (0.4 V
  a side, 100 uA ideal bias) ck3g75 did not toggle; with the real bias and the tank's own
  swing it toggles up to 9 GHz, and the chain's limit was the /15 (next entry).
- **div15 skipped a state at tt:** a 3 um inverter on the /3's a3 node held it below
  0.85 V within the clock's high phase. Now a small inverter with a separate clock buffer
  for the /5, a stronger stage 2 and a 2.4 um stage-3 PMOS.
- **The chain stopped dividing by 30 above 7.77 GHz at ss_hot (D6):** the margin search
  (div_margin.sh: the real bias, pll_top's loads, 0.53 V a side through 50 ohm) found
  10.89 GHz at tt but 7.77 GHz at ss_hot, under that corner's f_high of 8.21 GHz (-5.3 %);
  the band search counts fb_mon at every band. Cause: the /15's divide-by-3 at 3.9-4.5 GHz.
  Its flops precharged y through 0.8 um, which reached only 0.85 V within ck's low phase;
  b3 fell half-way and the /3 ran as /4. With 1.6 um precharge (and 1.6 um reset) it ran as
  /2 above 4.2 GHz: a3b, which also drove the /5's clock buffer, fell too late for B3's
  stage 1. Tried and dropped: stage-1 PMOS twice as wide (more load on b3 and a3b: /4 at
  7.5 GHz already), a local clock buffer, wider stage-2 and stage-3 NMOS. Now 1.6 um
  precharge and reset in the /3's flops and the /5's clock from an inverter of its own on
  a3: 9.09 GHz at ss_hot (+10.8 % over f_high), at least 11 GHz at tt and ff_cold, duty
  50.1-50.5 %, the /2 and cml2cmos unchanged (2.2-2.8 and 1.5-2.0 mW).
- **The margin bench's first count was a reset artefact:** counting fb from 4 ns read 24
  tank cycles at ss_hot at every frequency: fb's first edge there comes at 4.2 ns (a
  partial count) and the /5 enters its cycle from its reset state during the next. The
  bench now counts fb's third and fourth periods.
- **obuf swing 0.73 V at ss_hot:** a compressed mirror; now a 1:24 mirror at L = 0.3 um,
  an 8 um pair and 215 ohm loads (0.88 V).

- **The chain lost its margin at the crossings (D7):** at slow devices, wcs passives,
  -40 C and 1.14 V (ss_cold) the chain divided up to 8.375 GHz against that crossing's top
  of range, 8.29 GHz (+1 %), and at slow devices with bcs passives at 125 C (ss_bcs) up to
  8.32 GHz against 8.44 GHz (-1.4 %) (crossings.sh, first run, div_margin.sh at 0.53 V a
  side). Causes, traced with the /2 and its cml2cmos alone at 8.6-9 GHz: at ss_bcs the
  multiplier's 162 uA put 1.9 mA in each tail, whose node sat at 0.08 V (triode) under a
  12 um clock pair at 0.79 VDD, and the /2's I swing fell to 0.34 V diff; at ss_cold the
  multiplier gave 63 uA and the /15's divide-by-3 ran as /2 at 4.3 GHz. Attempts: (1) the
  /2's current from VDD/2 over rppd (the pump's reference): at ss_bcs, with 100 uA and
  bcs loads, the latches lost their gain (swing 0.008 V) and the chain did not divide even
  at 6 GHz; (2) wider pairs (clock 20 um, data and latch 12 um) and the clock gates at
  0.85 VDD, with half multiplier and half VDD/R: 9.09-9.25 GHz at the slow corners, but at
  fast devices, 125 C (ff_hot) the 171 uA latches ran on their own and the chain did not
  divide at 7.5 GHz; (3) the same /2 with half multiplier, half the threshold-over-rppd
  current Iv: every corner at 9.19 GHz or more at 0.45 V a side, until the oscillator's
  tail moved to Iv (pushing, Bias) and ff_hot's least swing fell to 0.375 V a side, where
  the /2 with 150 uA no longer locked to its input (100 uA did). Now the wider /2 on Iv
  alone (125 uA at tt, 0.66 x at ff_hot, 1.1-1.17 x with slow devices): the chain divides
  up to 9.1-11 GHz at the seven corners and crossings at each one's least swing
  (doc/crossings.md). The /2 takes 3.4 mW at tt (2.6 before).
- **div_chain.sp failed at ss_cold, ff_hot and ss_bcs (first crossings run):** at ss_cold
  the deck found no operating point ('timestep too small'): it had no rshunt, which the
  other chain decks carry; with it the earlier chain divided by 30 there. At ff_hot and
  ss_bcs the earlier chain itself failed: driven at 0.4 V a side it gave no fb, with the
  deck's 100 uA ideal sources and with the real bias alike, and divided at 0.53 V a side,
  where div_margin.sh had driven it. The deck now has rshunt and the real bias cell and
  pll_top's loads (12 fF on Q in place of a second cml2cmos), and the present chain divides
  by 30 there at 0.4 V a side.

## Bias
- **Bridge taps divided from the supply (D3):** vbp = 0.85 VDD and vbn = 0.15 VDD from
  the rppd string raised both halves' Vgs by 0.35 of a supply step: supply pushing at the
  lock point -172 / -177 / -208 MHz/V, -64 / -102 / -73 % of Kv at tt / ss_hot / ff_cold
  (osc_tune push runs with that string, VDD -/+ 30 mV). Now vbp, vbn = vcmc +/- Iv*Rt:
  transimpedance stages whose inputs amplifiers hold at vcmc, Iv a threshold-referenced
  current over rppd like Rt. The taps' distance from vcmc moves 14 and -8 mV per volt of
  supply at tt (pump_bias.sp), against 350 mV/V before.
- **First tap amplifiers moved with the supply:** 5-transistor OTAs throughout; the V/R
  amplifier had a PMOS pair whose output followed vdd (15 mV offset, 2.9 mV more per 60 mV
  of supply), the vbn amplifier an NMOS pair near triode (gain 25) whose load's Vds
  followed vdd, and the current copies had L = 2 um with 0.2-0.4 V more across them than
  their diode: the taps moved apart 148 / 123 mV per volt of supply. Now the current is a
  threshold-referenced source (no amplifier), each amplifier's output rests near its diode
  node (a PMOS pair for vbn), and the copies are 64u/8u with about 0.6 V across each.
- **A source straight on a tap could not hold its current:** a tap 0.42 V from vcmc leaves
  0.15-0.2 V to the rail, where a wide PMOS source loses 44 % of its current a volt (22 %
  per volt of supply): hence the transimpedance stages, whose sources sit at vcmc.
- **Pushing -27.7 % of Kv at ss_hot with the new taps (first attempt):** tt +7.6 %, ff_cold
  -8.3 % (tuning.sh, the multiplier at L = 1 um). Taken apart at the lock points by holding
  one thing at a time in push runs (ideal taps, ideal ibn_vco, the bank's off-state bias on
  a fixed source), in % of Kv at tt / ss_hot / ff_cold: the taps -1.2 / -4.8 / -1.2; the
  tail current's supply slope (ibn_vco +47 / +57 / +43 %/V from the beta multiplier)
  through the swing and the varactors' AM-to-FM -16.7 / -48.3 / -20.6; the bank's off
  switches, whose nodes sit at vdd, +13.0 / +20.8 / +9.5; the rest of the tank (junctions
  at vdd) +12.5 / +4.7 / +3.9. ss_hot locks at vd = +0.35 V, where the AM-to-FM is
  largest against its Kv.
- **Second attempt, the multiplier at L = 2 um:** ibn_vco's supply slope 37 / 48 / 35 %/V;
  pushing +12.3 / -20.2 / -1.4 %: ss_hot still just out. The multiplier now starts in
  0.4-0.6 us instead of 0.14 us.
- **Third attempt, a supply trim on the taps:** 1.1 Mohm rhigh from the switched supply into
  the threshold reference's node takes 0.7 uA of Rv's current, so Iv falls 5 % per volt and
  the two taps' distance from vcmc 44 mV/V less in all, which moves the pushing by +4.4 %
  of Kv at every corner: +16.6 / -14.7 / +2.9 % (blocks; row met). The margin is 3.4 % at
  tt and 5.3 % at ss_hot; the spread between them is the tail's AM-to-FM. A supply-stiff
  tail reference (a cascoded multiplier) with the bank's off-state nodes on a
  supply-independent level would remove the spread; not done.
- **The taps took 1.5 us to settle:** the threshold reference started from its 1 uA
  start-up source into 14 pF of long copies; the multiplier's start-up node now also lifts
  y and pulls pv down while it is high: 0.36-0.54 us after en (pump_bias.sp).
- **A 4 uA start-up current tripled the taps' supply slope at ss_hot:** it comes from the
  multiplier, whose current rises 48 %/V there, and adds to MV1's; back to 1 uA.
- **The taps ran out of headroom with slow devices at -40 C (D7):** x, the reference's
  threshold, is 0.47-0.49 V there, and its source follower put MV2's gate at x + Vgs, about
  1.05 V, which left the PMOS copy feeding it 0.09 V at 1.14 V: x and both taps moved 0.6 V
  per volt of supply (taps 507 mV from vcmc, slope +610 mV/V; pump_bias.sp, first
  crossings run). Attempts: a wider, shorter follower and a shorter copy bought 30 mV; a
  folded reference (MV1's current mirrored into pv against a copy of Iv, one threshold in
  each branch) held x but the taps, at 1.08 x x (0.55 V), then ran into the rails (vbn at
  4 mV at 1.11 V); its MV1 drain followed the supply, and DIBL moved x by -52 mV/V (cascode
  MVK since); its NMOS copies at W/L 1/2 left saturation at 125 C with slow devices (tap
  slope +94 mV/V at ss_bcs; now W/L 2 from a diode of their own). The output devices are
  now 2x and 4x wider, and the taps sit 0.38 V from vcmc at tt (0.42 before), so that the
  slow cold crossing's 0.44 V leaves 0.1 V to each rail at 1.11 V.
- **Start-up with the folded reference took 0.6-0.9 us:** the multiplier's start-up lifted
  vnb only to 0.37 V, below a threshold with slow devices at -40 C (0.45 us to start), pv's
  14 pF slewed on 1 uA, and the pump reference's og on its OTA's tail. Now kicks on vpb
  and og while the multiplier starts, and on pv until x is within about 0.13 V of its
  value: every output settles within 0.24-0.44 us of en at the seven corners and crossings
  (taps within 1 %, currents within 5 %; pump_bias.sp, which now reads the last excursion
  of each output rather than its first crossing).
- **Supply pushing -50 % of Kv at the hot crossings (D7):** with the tail on the
  multiplier, ff_hot -49.9 % and ss_bcs -52.6 % (tuning.sh at the crossings; tt +10.7,
  ss_hot +22.0, ff_cold -7.4 with the new taps). The multiplier's current rises 41 %/V at
  tt but 109 %/V at ss_bcs (its PMOS at the edge of saturation at 40 uA), and the tail's
  swing with it, whose AM-to-FM in the varactors changes sign and size along the tuning
  curve. Attempts, push runs (osc_tune.sp push=1) at the lock points: (1) the tail on Iv,
  which does not follow the supply: +12 to +46 % of Kv, the tank's own pushing (the bridge
  rides at VDD/2 over the grounded substrate, so the body effect raises both halves'
  thresholds with the supply, and the tank's junctions sit at VDD); (2) the tail half on
  Iv, half on VDD/2 over rppd (42 %/V at every corner): +30 % at ss_hot (vd -0.34 V) and
  -54 % at ff_hot (vd +0.34 V), the AM-to-FM's spread along the curve; (3) the tail on Iv
  and the taps' distance rising 0.14 V per volt of supply (vcmc over a 42 kohm rppd added
  to Iv in each Rt): -21 to -2 % over the seven (ff_cold -20.9 %); (4) the same at
  0.09 V/V (94 kohm), the present design: within -10 and +10 % at the seven corners and
  crossings (doc/crossings.md). The supply trim into x (1.1 Mohm) is gone.

## Detector, pump and filter
- **Overlap 280 ps:** the first PFD's latch reset was slow (OAI, two delay inverters, a
  0.6 um reset device). Without the delay inverters and with larger reset, OAI and drive
  devices: 157 / 211 / 113 ps at tt / ss_hot / ff_cold.
- **CMFB out of range:** 16u/1u PMOS sources gave about 20 fC of turn-off charge a pulse
  against 5 fC of signal; the CMFB pushed Ip towards zero. Shorter, smaller sources.
- **Common-mode spikes on the lines:** the floating C2 holds no common-mode charge, so each
  kick landed on ~50 fF of wire (~100 mV). Now 0.2 pF to vss a line with C2 = 0.2 pF
  floating, keeping 0.6 pF in the half circuit.
- **Pump current 8 % high:** the sink diode sat at Vds = Vgs while the sinks sat at vcmc;
  the diode is now 8 % wider (In within 0.1 % of its reference at tt).
- **Line common mode +24 mV:** unequal turn-off charges of sinks and sources, not a CMFB
  offset; sinks at L = 1 um match the sources' charge (+4 mV).
- **Static phase error moved by 12 ps with the real reference buffer:** it was measured at
  the sources; the ref and fb paths differ by 12 ps. It is now taken at the detector's
  inputs.
- **Compliance +/-0.26 V a line against +/-0.35 V, and up/down mismatch 17 % at
  vd = +/-0.7 V (source-switched pump, review finding D1):** the single current devices'
  output resistance (an 8u/1u sink loses 20 % of its current between Vds 0.6 and 0.2 V);
  longer devices switched at their sources dump tens of fC into the line a pulse.
  **Change:** the steered pump: long sources always on, sources and sinks steered between
  the line and a dump node, one amplifier a line holding the dump at the line by setting
  that line's sink gate (In = Ip at the line's voltage). Compliance >= 0.425 V a line and
  dynamic up/down mismatch within 3 % at vd = -0.7 V, the lock vd and +0.7 V at every
  corner (benches/pump_cp.sp, benches/pump.sh, Icp 22.4 uA); with 24.2 uA the compliance
  at ss_hot is 0.40 V a line, still past the +/-0.35 V a line that vd = +/-0.7 V needs
  (pump_cp.sp through pump_params.sh in the loop bench, ss_hot).
- **The lines' ideal 150 fF (D5):** the pump and spur decks now carry the oscillator's bank
  at the lock band (tank nodes on the coil at VDD, taps from the bias) and pll_top's line,
  ref and fb wires; the pump bench presets lines and both C1 at vd = -0.7 V, the corner's
  lock vd and +0.7 V (D2). The filter's half circuit fitted with all of it on the lines
  has C2h = 0.88 pF at tt against the 0.6 pF drawn in lf (benches/lf_params.sp).
- **A dump node behind 5 kohm moved the gain:** the first steered pump's dump node was
  2 pF behind 5 kohm (the matching loop's zero); a device left alone on it for 20 ps moved
  it by ~30 mV and carried that into the line when steered back: up/down mismatch -4.0 %
  at vd = -0.7 V (tt) and -5.3 % (ss_hot). **Change:** 1 pF directly on the dump and a
  1 pF Miller capacitor from the sink's gate to the dump (mismatch -0.6 % at tt).
- **Switches sitting off at one end of the range:** with the detector's outputs on the
  steering switches, a switch whose device's node sits near its gate level (NMOS with its
  line high, PMOS with its line low) turned on late and off early, and the line's share of
  the pulse depended on vd: -42 ps of static phase error at vd = +0.7 V against -29 ps at
  vd = 0 (pump bench, tt). **Change:** one inverter a switch gate inside the pump, skewed
  so that each steering pair's gates cross inside both switches' conduction (NMOS pairs
  near 0.85 VDD, PMOS pairs near 0.15 VDD).
- **CMFB injection that followed the dump voltage:** push and pull copies of 2.8 uA, the
  pull a 2u/1u NMOS, sit at their dump's (line's) voltage; at vd = +0.7 V their currents
  differed by 0.9 uA between the dumps (NMOS drain-induced rise, PMOS near its edge),
  4 ps at ss_hot. **Change:** a bounded second stage (undegenerated pair, 2.8 uA tail)
  sets push and pull of 1.4 uA each, L = 2 and 8 um.
- **Source at the edge of saturation at ss_hot:** 40u/2u sources behind 1u switches had
  Vsd ~0.16 V with the line at vcmc + 0.35 V (1.14 V supply): static phase error at
  vd = +0.7 V -24.6 ps against -16 ps with 80u/1u sources and 2u switches.
- **Static phase error from the feedback edge:** with pll_top's wires on ref (20 fF) and
  fb (30 fF) and a copy of div15's output stage (4u/2u) driving fb, fb's edge is 90 ps
  (10-90 %) against ref's 48 ps; the detector's latches fire high on their input, and the
  balance moved to -16 ps at vd = 0 (pump bench, tt; the first bench drove fb from kit
  inverters without wires and read -2.6 ps). **Change:** two-inverter input buffers in
  pfd with a VDD/2 switching point: -11 ps. The rest is the input buffer's delay on the
  slower edge; div15's output inverter at twice its width gives fb a 50 ps edge and moves
  the balance by +6.5 ps (bench variant, tt). **Change (div15):** fb through three
  inverters tapered by about 2.5 (1.6u/0.8u, 4u/2u, 8u/4u), which also lightens the
  flop's dynamic output from 6 to 2.4 um of gate: the pump bench's worst of its three
  points at tt moved from -13.3 to -2.3 ps (`bash benches/pump.sh` by hand at tt, run_deck's
  header, schematic, before and after); the divider's margin is unchanged at ss_hot
  (11.47 %, `blocks`).
- **Reset delay depending on which latch fires last:** the OAI's single PMOS stack put the
  dynamic up/down mismatch at -2 % at every vd. Split into two half-width stacks in
  opposite order: +1.2 % at tt's lock vd; the static phase error moved by 0.2 ps.
- **Static phase error over mismatch, worst of ten samples -31 ps (tt):** where a single
  steering switch runs saturated, its device's node sits a Vgs from its gate, and the line
  and dump switches' threshold mismatch (~15 mV for 1u/0.13u NMOS) moves the node's charge
  into the line at every steering. Three attempts, recorded at tt on sample 4 (-31.1 ps at
  the lock vd, nominal -15.1 ps):
  1. transmission-gate switches (always linear) with the skewed drivers: sample 4 -7.1 ps,
     but the skewed edges carried ~15 % of the switches' channel charge from line to dump
     each cycle, and the gates' channel charge follows the line: +17 ps at vd = -0.7 V and
     -41 ps at +0.7 V;
  2. transmission gates with symmetric drivers: no carried charge (-1.3 ps at the lock vd,
     -8.7 and -14.0 ps at -0.7 and +0.7 V) but both gates of a pair off for ~13 ps at
     mid-range: the slope's gain near the balance rose by 25 % over its gain 60 ps away
     and by 60 % with stronger drivers, a gain the loop model would not see; an OR-delay
     overlap on those gates made it worse (-41 % mismatch at +0.7 V);
  3. single switches with a small sink (10u/0.5u instead of 40u/2u, a fifth of the node
     capacitance): sample 4 -23.3 ps, nominal -13.7 ps, flat over vd. 4u PMOS switches
     took sample 4 to -20.7 ps but doubled the swing over vd (-27 ps at +0.7 V).
  Kept: 3 with 2u PMOS switches. Doubling every device of the detector and the switch
  drivers did not help sample 4 (-20.5 to -24.0 ps).

- **Pump noise deck, its first operating points (benches/pump_noise.sp, tt, by hand):**
  the lines of the idle pump on the filter, held at the lock point through 1e15 ohm, rested
  167 mV of vd away from it and the `.noise` runs stopped on "Too many iterations without
  convergence": the idle pump's sub-pA leakage sets floating lines' DC. 1 Gohm still left
  vd 85 mV off at ss_hot; the holds are now 100 Mohm and noiseless, as the filter's fit
  deck holds the lines (vd within 10 mV of the lock point at tt and ss_hot). With up and dn
  held high and nothing else changed, each matching amplifier drove its sink's gate to
  7 mV (its sink sits on the line, not the dump: the amplifier's loop is open at DC), the
  sinks were off and 24 uA ran into each line, a state the pump never reaches in its
  overlap; the deck now holds both gates at their idle-state values.

## Measurement code
- **Spur read 0.4 % low on sharp pulses:** 1024 samples a period rounded a 200 ps pulse
  to whole samples; the resampling now takes at least 8 x the data's own density.
- **Phase pairing failed at the end of a run:** a reference edge just before the file's
  end was paired with the previous feedback edge, 4 ns away; such edges are left out only
  when their half period runs past the file's ends.

## Transistor loop
- **The first settling run ended 131 ps off:** the preset vd came from a tuning bench
  whose tank loads were estimates (20 fF a load) while the loop had the real /2, obuf and
  wire; the loop settled at vd = -0.31 V against the preset -0.155 V, a 0.5 % frequency
  error, and the overdamped loop's slow pole (near the zero, about 0.7 us) carried it
  past 0.85 us (largest error over the last 50 cycles 172 ps, `benches/loop.sh` at tt).
  The tuning bench now loads the tank as pll_top does (the real /2 and obuf, the
  multiplexer's 40 fF, the same wire).
- **The whole loop runs 8-10 MHz faster than the tuning bench at the same vd:** with
  equal tank loads the loop's own open-loop feedback period at the bench's lock vd read
  +8.5 MHz at tt and +10.1 MHz at ff_cold (0.12 %), enough to leave 40 ps of slow tail at
  0.85 us. The loop bench now trims the preset vd by one secant step from an 18 ns
  open-loop run of the whole loop (detector held reset), which leaves -0.09 / +0.35 MHz.
- **The open-loop count read the oscillator before its lines settled:** the 18 ns
  open-loop run counted from about 6 ns with the lines and C1 preset at the lock vd; as
  the tank starts, the varactors' charge lands on the lines (+33 mV of vd at tt, +13 mV at
  ss_hot, +26 mV at ff_cold) and the taps (vbp -3.7, vbn +3.3 mV at tt), and the tail's
  swing lifts the tail source's gate bt by 1.6 mV through its gate-drain capacitance; the
  lines drain into C1 in some 35 ns, the taps in some 50 ns, bt through its 100 ns filter
  in some 150 ns. Held open from that start (tt, band 3, vd -67.85 mV, schematic), the
  whole loop read -1.1 MHz over 5-20 ns, -7.60 MHz at the lock vd over 138-146 ns and
  -7.35 MHz over 290-298 ns, still drifting with bt. The bench now runs a 14 ns kick run
  from that start, and counts a 22 ns run with each kicked node preset its kick short of
  its place (C1 at the lock vd): -7.32 MHz at the lock vd over 6-22 ns, the lines'
  drift 0.6 mV; held open 150 ns from that start it reads -7.18 MHz over its last 10 ns
  (benches/loop_open.sp at tt, runs by hand). With bt alone left free it read -8.18 MHz
  over 6-22 ns against -7.65 MHz over 138-150 ns.
- **A lone feedback edge slipped the loop at ff_cold:** with the detector enabled from the
  start, the divider's first (partial-count) edge came 3 ns before the reference's first
  edge and latched DN; the reference's edge only cleared it, the next feedback edge came
  just after that reset and latched DN again, and the detector read the 350 ps step as
  fb leading by 3.65 ns: vd ran to -1 V and the run failed at 81 ns (CI run at ff_cold).
  At tt the same start pumped DN for 3 ns and left a frequency error that held the error
  at -38 ps at 0.85 us. The detector now has its own enable, pfd_en (the sequencer's
  release of the loop), and the loop bench released it 1 ns before the first reference
  edge; with the logic co-simulated, the logic releases it at a clk_logic edge (a reference
  falling edge), 2 ns before the reference edge that carries the step.
- **Timestep too small at ff_cold:** with the detector released cleanly, a dynamic node of
  the /15 (ck5) stopped the ff_cold run at 33 ns; 10 Gohm from every node to ground
  (.options rshunt) carries it through (0.1 nA at 1 V).
- **The co-simulated logic never left reset:** with the chip reset held low from t = 0 the
  logic's flip-flops stayed unknown (the stand-in logic's pfd_en never rose): d_cosim
  hands Icarus its inputs at 0 from the start, so a reset low from the start is no
  falling edge, and an asynchronous reset acts on its edge. The bench's rstb now starts
  high and falls at 50 ps (found on a 200 ns deck of the stand-in logic and its bridges
  alone).
- **The oscillator never started with en from the logic:** the logic raises en at its
  third clk_logic edge after reset (about 26 ns), the bias takes 120-150 ns from en to
  start, and the tank's start-up kick (.ic) has died out by then: the noiseless tank sat
  at vdd for the whole 40 ns run (tt). While the bias was starting, two runs also stopped
  with 'timestep too small' at a reference edge (38 ns and 46 ns at tt; the cause was not
  pinned further). The bench now holds the en pin high from the operating point until
  tref0 + 26 ns (a digital OR before the logic's driver), so that the run starts from a
  settled bias and a running oscillator as it starts from preset lines and band; the logic
  holds en from its third clock edge on, and the bench checks that the pin never falls.
  Neither stop has been seen since.
- **The co-simulated loop ran at 1.7 times the cost:** XSPICE lowers trtol to 1 when a
  deck has code models (bridges, d_cosim): 36,511 time points for 50 ns, 6,533 of them
  rejected, against 21,248 with trtol 7 (tt, the same deck). The deck sets xtrtol = 7, the
  value of the decks without the logic; the 850 ns run then takes 357,686 time points
  against the earlier deck's 357,574.
- **The sign check of the first ten cycles failed on a correct loop, twice:** taken as vd's
  change over each whole reference cycle (from just before one cycle's edges to just
  before the next's), cycles 6 and 7 at tt read -3.9 and -2.4 mV while fb lagged by 279 and
  274 ps and every pump pulse raised vd by 40-51 mV: between pulses the charge on C2
  spreads into C1 through R and carries vd back by more than a shrinking pulse's share.
  Taken then as vd's move across each pulse, from one sample 0.2 ns before the earlier
  edge to one 0.5 ns after the later, ff_cold read -22 mV in cycle 10 with fb 269 ps late:
  the lines carry a ripple at twice the oscillator's frequency (about 20 mV of vd at
  15.0 GHz, ff_cold), and a single sample lands anywhere on it. The check now compares vd's
  means over the even number of whole tank cycles (between the tank's zero crossings) in
  0.8 ns before and after each pulse, which cancel a ripple at any harmonic of the tank's
  frequency or the /2's; the least move is then +10.7 / +25.2 / +12.9 mV (tt / ss_hot /
  ff_cold, the settling runs' first ten cycles).
- **At its release the logic switches the band, and at ss_hot the dividers lose six tank
  cycles:** in manual mode the logic holds band 4 (its band out of reset) until the
  release and sets the manual band with pfd_en. From band 4 to 3 the tank overshoots: it
  reaches 7.85 GHz at tt and 8.00 GHz at ss_hot within 1.5 ns of the release and is back
  at 7.5 GHz about 4 and 7 ns later. At ss_hot the feedback cycle across the overshoot
  took 4.60 ns and 36 tank cycles (the chain dropped six), so the step the run had placed
  at 350 ps read 585 ps and then 1.19 ns; the loop was still pulling it in at 0.85 us
  (largest error over the last 50 cycles 82.5 ps, mean -72.9 ps; settling run at ss_hot).
  At tt the chain held (30 cycles in each), but the first cycles' error jumped from 350 to
  259 ps and back up to 281 ps. At ff_cold the lock band is 4 and nothing switches. Open:
  the fix belongs to the logic (set the manual band when CTRL.manual is written, so that
  the tank settles in it during the bias settle) and to the dividers (their margin above
  7.5 GHz at ss_hot, finding D6 of the first loop's review). Until then the loop bench
  takes the ten-cycle rows from a separate run in the lock band whenever the band
  changes at the release (benches/loop_tr10.sp).
- **The logic's first short count reads 7:** in each settling run (tt, ss_hot, ff_cold)
  the first SHORT window after reset read 7 with its valid bit set, ff_cold too, where no
  band switches; every later window read 8, and the ten-cycle runs count 30 tank cycles
  in every feedback cycle. The window opened just after the clk_logic domain left reset,
  while the fb_mon domain was still leaving it on its own second edge, the likely cause
  (not traced further). Open, for the logic: a window whose fb_mon side was in reset
  should not read valid. The bench takes divider_count_error from the reads 450 ns
  after the release on, which come from windows opened after it.

## Model
- **A control line ran past its compliance end (vd −36 V):** in a lock run the line sat
  at −vdmax/2 with C1 charged to it; with the pump idle it was released, and the next dn
  pulse found it a rounding step beyond the end, where the crossing search (start inside,
  end outside) saw no crossing, so the line ran free. A line within 1e-12 V of an end and
  moving out is now held at once (`model/loop/filter.cpp`), and the tests clamp and
  release a line at both ends.
- **The logic's reset was not seen at time zero:** rst_n held low from the first
  evaluation has no falling edge, so the asynchronous resets never ran and CTRL read 0
  instead of its reset value 1. The port now starts rst_n high and drives it low.
- **Verilator did not find the logic's package:** `-y` looks up modules by file name, and
  the top imports its package in its header. The build now verilates every `.sv` of the
  RTL folder, `*_pkg.sv` first.

## Logic
- **A loop that could not lock showed lock:** with the control stuck and the kept band
  0.66 % slow, four lock windows in a row read within +/-1 of 128 counts and lock rose,
  three times for 3.3 to 4.1 us each, before the running difference cleared it and the third
  loss ended in cal_fail (development bench, `make -C rtl behav`, case cal_cannot_lock).
  **Why:** one count in a 128-count window is 0.78 %, so the windows alone pass any lasting
  error below that. **Change:** lock also needs the running difference of fb_mon cycles
  against half the clk_logic cycles unmoved from the end of the first good window, which
  any lasting error over 0.48 % moves within the last three windows. An error under about
  0.5 % could still pass (a control stuck 0.2 % slow showed lock three times for about
  12 us each before cal_fail, case dead_loop_near_target); the next entry mends it.
- **A dead loop 0.2 % off 7.5 GHz showed lock:** with a dead pump and the kept band 0.2 %
  slow, lock rose three times, high 34.96 us in all, before the third loss ended in cal_fail
  at 91.09 us after reset (logic bench, `bash benches/logic.sh` on the logic before the change below, a commit not kept in this history; case
  cal_cannot_succeed_near); with the VCO held 0.3 % slow after a loss of lock, lock rose
  twice more (case slip_0p3pct). **Why:** over the three qualifying windows (3.3 us) a
  0.2 % error moves fb_mon's phase by 6.7 ns, and the running difference steps only per
  whole fb_mon period (16 ns), so it moved or not by the phase it started from. **Change:**
  `rtl/fb_phase_track.sv`: two toggles of clk_logic, one on each edge (edges every 4 ns),
  sampled on fb_mon's rising edges through synchronisers; at lock the samples hold (fb_mon's
  edges sit 2 ns from clk_logic's), and any change from the first good window on restarts
  the qualification, as the running difference does. Any lasting error over 0.12 % now
  moves it within the three windows. Both cases pass; lock from reset is unchanged (18.33 us
  on the sample, 18.31-22.66 us over the bench's spread). A one-off sweep (not kept): a
  dead pump with the kept band moved from -1 % to +1 % of 7.5 GHz in 0.01 % steps showed
  lock at 22 of the 201 offsets, all within +/-0.11 % (the logic before the change: 94, up
  to 0.47 %). **Still open:** a loop that can't lock but runs within about 0.1 % of
  7.5 GHz can show lock until the running difference moves by two cycles (at 0.1 %, lock
  was high for 49 to 73 us before cal_fail; at 0.05 % and nearer for up to 182 us, some
  not yet at cal_fail when the sweep stopped at 200 us): a few us of fb_mon can't tell it
  from a locked loop. The development bench's
  manual_mode case kept a 0.3 % slip from the case before it and had locked only because the
  logic missed that error; it now clears the stand-in's slip first.
- **The monitor's next window waited four windows with fb_mon stopped:** a state change
  aborts the window under way, and the aborted window waited for its own two-window time-out
  (32.8 us) before the next could start, so with fb_mon stopped the first report after a
  state change could come up to 65 us later, the aborted window's two windows and then the
  new one's own two (development bench, case fb_stopped: no reading 40 us after cal_fail).
  **Why:** the count channel freed itself only on a handover or a time-out.
  **Change:** an aborted window frees the channel 64 cycles after the abort if no handover
  came; the gate has then been low for 32 fb_mon periods, so a running fb_mon side has seen
  it close and no window runs into the next.

## Drawn bank
Figures from `signoff run signoff/bank.toml --only drc,lvs,pex` (Magic's extraction,
parasitics "rc") and an AC check of the extracted netlist at 7.5 GHz, tt, outside the
benches (tank driven differentially, taps held at vcm +/- 0.42 V, vd = vtp - vtn).
- **The bridge's wires took a third of the tank's Q:** in the first draw the coupling caps
  sat beside the varactor rows and fed them through a 0.3 um Metal3 line 10 um long (ap/an),
  a 13 um Metal4 run (bp/bn_) and 0.4 um Metal2 buses 26 um long; the extracted resistance
  from a coupling cap's bottom plate to its varactors was 25 ohm (ap) and 28 ohm (bp), and the
  tank's Q at band 0, vd = 0, read 25.6, against 35.8 with the bridge nets' wire resistance
  set to zero. **Why:** the bridge nodes carry the varactors' whole RF current; thin runs
  there are in series with a varactor of Q 10-40. **Change:** the coupling caps sit right
  over the rows, each bridge node's bus is 1.2 um Metal2+3+4 with Via4 into its own cap's
  plate along the bus, and the upper row is flipped so both rows share the ap/an and vtn
  buses. Now 1.7 ohm (ap, most of it the fingers' gate poly as Magic extracts it) and 0.5 ohm
  (bp); Q 36.3 at band 0, 32.3 at band 7.
- **The wiring's capacitance shrinks the bank's step and the bridge's span by about 18 %
  (open):** over vd = -0.7..+0.7 V the extracted bank spans 246.0-281.1 fF at code 0 and
  361.9-397.0 fF at code 7, against 188.6-231.2 and 333.2-375.7 fF for cells/bank.spice: step
  16.6 fF against 20.7, bridge span 35.1 fF against 42.6 (least overlap of adjacent codes
  50 % against 49 %). The extracted devices alone give 188.6-230.3 fF at code 0, so it is the
  wires: at code 0 the switch nodes' 23.7 fF (x2p-x2n 27 fF, mostly the switch PCell's facing
  Metal1 strips), the bridge nodes' 20.8 fF (bp-vtp 15.8, bp-vss 14.0 fF a side) and the tank
  nodes' 14.6 fF (21 fF to vss a side). A Metal2 comb over the strips' whole length, tried for
  the switches' resistance, added 17 fF at code 0 for +0.4 of Q and was dropped. The bridge's
  buses were set 0.6 um apart (from 0.3), vtp/vtn on Metal2 alone and the bridge nodes'
  Metal4 kept under their own plate: -7 fF at code 0 and +2.2 fF of span, for Q 39.1 -> 36.3
  at band 0 (Metal3 back on vtp/vtn gave +0.9 of Q for +2.5 fF, not kept).
  The tank's capacitance budget (fixed cap, unit sizes) has to take the extracted figures.
- **DRC:** Cnt.d at the ends of the switches' poly gate bars (the end contacts sat 0.025 um
  from the bar's end; the bars now run 0.05 um past the outer gates); M5.f, Metal5 wider than
  5 um keeps 0.6 um over a 10 um run, so the coupling caps' bottom plates, first 0.3 um apart,
  now are 0.6 (MIMs 1.8 um apart); M3.b, two gate lines 0.2 um apart (now 0.3).
- **Kit notes met on the way:** the nmos PCell draws no gate contact (poly bars and pads
  are drawn by hand); KLayout's rppd PCell carries EXTBlock itself; MIM.h asks that each
  MIM have a via over it, and a TopVia1 outside the MIM is legal (the fixed cap's bottom
  plate reaches outn through one); ports are text on the metal's text layer (x/25) with a
  pin shape (x/2), and LVS matched all 11 on the first run. Magic puts each varactor
  finger's gate poly (25-31 ohm, contact to mid-channel) into the rc netlist beside the rf
  model's own gate resistance, and lumps a net's source/drain area on one device (as = 44 um2
  on one vtp-half finger in the "c" netlist); the "c" and "rc" netlists give the same
  capacitance within 0.6 fF but Q 32.6 and 36.3 at band 0.
- **The bridge's halves weighed unlike on the tank (B1; attempts 2a-2d):** in the first draw
  the ap/an and vtn buses were shared by two flipped rows while bp/bn_ had a bus per row
  and their source/drain stubs crossed vtp's bus. Wiring per node (Magic's "rc" netlist of
  `signoff run signoff/bank.toml --only drc,lvs,pex`, read net to net by
  `layout/bank_caps.py`; the "c" netlist gives the same figures): ap 28.5 fF (vtn 9.0, vss
  7.9, vtp 3.9, tank 1.4, bp 4.9, an 1.4), bp 37.7 fF (vtp 15.8, vss 14.0, vtn 1.4, tank
  1.6, bp-bn_ 0). Measure (`benches/bank_cm.sh`, `benches/bank_cm.sp`, tt, code 0, the bank
  alone): dC/dvcm over dC/dvd at vd = 0 (+/-50 mV each), on the whole extracted netlist
  against the same netlist with its wiring capacitors dropped; the difference is the
  wiring's share. First draw: -0.128 against -0.154 (rc; -0.161 on the schematic), share
  +0.026; on the "c" netlist +0.025. **Why:** a bridge node's capacitance to AC ground
  dilutes its half's share of the tank's change of C; per fF on both sides' nodes the ratio
  moves by -0.0054 (ap/an) and +0.0051 (bp/bn_), twice that for a fF across the axis (ap-an,
  bp-bn_: the differential swing), +0.0015 / -0.0018 for a fF to the tank, -0.0005 for ap-bp
  (perturbations of the extracted netlist, tt). In the oscillating tank Kcm/Kv moves about
  half as far as this ratio (schematic -0.161 with Kcm/Kv +1.7 %; attempt 1's merged netlist
  +0.049, see the merge below, with 13-16 %), so the first draw's share alone is worth about
  +1.4 % of Kv.
  - 2a: both rows drawn alike (gates up), four buses each, the stack mirrored about the rows'
    middle line with ap<->bp and vtp<->vtn, every finger's gate and source/drain reaching its
    far bus by two Metal1 stubs. Totals equal (ap 43.8, bp 43.8 fF), but -0.186 (share
    -0.032): ap and an faced each other across the axis (the inner coupling caps' plates
    0.6 um apart, the ap/an rppd's Metal4 risers 1 um apart: 2.1 fF, which weighs twice),
    and ap0 now lay beside bp1 (ap-bp 10.1 fF). **Change:** 2b, the ap/an rppd outer (risers
    4.2 um apart), the bridge buses from |x| = 1.3: ap-an 1.6 fF, -0.182; 2c, the inner MIMs
    from |x| = 1.5 (plates 1.8 um apart): ap-an 0.7 fF, -0.171. **Why still short:** the
    vtp half weighs about 6 % more per fF, and ap carried 1.7 fF more to vss than bp (13.2
    against 11.5).
  - **Kept (2d):** each gate reaches its far bus by one Metal1 stub at its centre, each
    source/drain by two. ap/an 39.3 fF (vss 12.9, vtn 10.5, vtp 3.9, tank 1.5, bp 9.8, an
    0.7), bp/bn_ 43.4 fF (vtp 16.1, vss 11.6, vtn 3.9, tank 1.8, ap 9.8, bn_ 0.15); ratio
    -0.156 against -0.154 devices alone (share -0.002) on "rc", -0.150 against -0.147
    (share -0.003) on the merged "c" netlist; dC/dvd -81.9 fF/V (-83.2 first draw). The
    halves' capacitances are not equal: what the bridge needs equal is their weight on the
    tank, and bp carries 4 fF more to balance the vtp half's larger weight per fF. The rows'
    stack is 15.4 um tall against the coupling caps' 12.8, so each plate's Metal5 runs on
    over its outer bus (bp's down, ap's up); the block is 75.20 x 114.56 um (110.66 before),
    wiring 476.7 fF (446.1). Bank bench: bank_overlap 49.2 / 40.9 / 56.1 % at tt / ss_hot /
    ff_cold (50.0 / 41.8 / 56.8 before), code 0 247.5-281.6 fF and code 7 363.7-397.8 fF at
    tt, bridge span 34.1 fF (34.7), Q at vd = 0 38.8 / 33.4 (codes 0 / 7, tt; 38.0 / 33.0)
    (run **bank-sym**: `signoff run signoff/bank.toml -j 1`, extracted, rc: SIGNOFF PASS).
- **`layout/bank_merge.py` spread Magic's lumped source/drain area over a device's
  fingers:** Magic's "c" netlist gives the net's whole source/drain area to one finger
  (as = 43.7 um2 on one of bp's 20 fingers, 3x the drawn diffusion) and as = 0 to the
  others, which the kit's model reads as "compute this finger's own" (0.34 um2 a side); the
  merge wrote the group's mean, 2.2 um2 on all 20, no longer 0, so the model took it on every
  finger. On the first draw's merged netlist the ratio read +0.049 against -0.122 unmerged
  (and -0.128 on "rc"): the merge's share, +0.171, is six times the wiring's (+0.026), so
  most of attempt 1's Kcm in the loop (28.2 MHz/V, 13-16 % of Kv) was the merge's, not the
  drawing's. **Change:** only fingers with the same areas merge (19 groups for 170
  instances, 13 before), so the merged netlist simulates as the unmerged one does (-0.1215
  both).


### The drawn bank in the loop (open: attempt 1)
Run **blocks-extracted-57** (12:31-12:39 on 23 Dec): `signoff sim signoff/pll.toml blocks` at
tt, ss_hot and ff_cold with `-D bank_layout=build/layout/bank.gds` (`make blocks-extracted`):
Magic's "c" extraction of the drawn bank, each device's fingers merged
(`layout/bank_merge.py`), with the fixed cap cut from 95 to 57 fF (6.1 um, in both
`cells/bank.spice` and `layout/bank.py`) to give back the 57 fF that the wiring adds at code
0. The fixed cap is back at 95 fF in this version, since the loop's benches still run on
the bank's schematic; at 57 fF the schematic alone tunes 7.020-8.709 GHz at tt, which would
take the divider's margin at ss_hot under its 5 %.
- **Met on the extracted bank** (tt / ss_hot / ff_cold): f_low 6.830 / 6.713 / 6.951 GHz,
  f_high 7.979 / 7.941 / 8.020 GHz, band overlap 38.8 / 30.9 / 46.6 %, divider margin
  37.9 / 13.7 / 37.2 %, pushing 5.6 / 3.9 / -5.7 % of Kv, lock time 18.6 us, reference spur
  -87.9 / -88.0 / -92.9 dBc.
- **Missed: bandwidth 2.06 / 1.05 / 2.25 MHz (2.1-3.9) and peaking 1.51 dB at ss_hot
  (<= 1.5).** The model takes the worst over the half-band window that the band search can
  leave; at its upper end the lock band's C-V has flattened: Kv 149 and 82 MHz/V at
  vd = +0.44 and +0.51 V (tt, ss_hot) against 218 and 198 MHz/V at the lock point, so
  bw 2.06 and 1.05 MHz there against 3.02 and 2.57 MHz at the lock point. The band's tuning
  is lopsided: in band 2 at tt, vd = 0 -> +0.7 V gives +106 MHz and 0 -> -0.7 V gives
  -138 MHz, and the half steps up and down (76, 66 MHz) reach +0.44 and -0.31 V.
- **Kcm 28.2 / 31.8 / 23.1 MHz/V (13-16 % of Kv) against 3.9 on the schematic:** layout
  hazard B1 met. The two halves of the bridge no longer carry alike: Magic's netlist puts
  about 31 fF on each node of the vtn half (bp, bn_: 15.8 fF to vtp, 14.0 fF to vss,
  1.6 fF to the tank) and about 21 fF on each node of the vtp half (ap, an: 9.0 fF to vtn,
  7.9 fF to vss, 3.8 fF to vtp), with 4.9 fF between ap and bp; the larger load on bp
  dilutes the vtn half's share of the tank's change of C, so a common step no longer
  cancels and the band's C-V is no longer the sum of two mirror curves. The spur's 14 dB
  loss against the schematic (-102 dBc) follows Kcm.
- **Next:** draw the bridge nodes' buses so that both halves see the same capacitance (bp's
  Metal4 away from the vtp bus, or the same neighbours for ap and bp), then set the fixed
  cap and the pump current again on that extraction; these rows stay on the bank's
  schematic until then (pending `layout`).
- **Attempt 2, tt only (run blocks-extracted-sym, 05:50-06:07 on 24 Dec, `make
  blocks-extracted`, commit 5bb39a7):** the bridge redrawn symmetric (Drawn bank, 2d), the
  merge fixed, the fixed cap at this version's 95 fF (not attempt 1's 57 fF, so the two are
  not like for like): Kcm 9.23 MHz/V, 4.3 % of Kv (Kv 212.6 MHz/V at the lock point, band 0,
  vd = -0.265 V) against 28.2 MHz/V (13 %) in attempt 1 and +4.1 (+1.7 %) on the schematic;
  f_low 6.630 GHz, f_high 7.672 GHz (row osc_high, >= 7.65: met by 22 MHz), band step 119.3
  MHz, bridge span 186.8 MHz, band overlap 41.8 %, bandwidth 2.57 MHz at the lock point and
  2.37 MHz at worst over the window (2.1-3.9: met), peaking 1.00 dB, reference spur -91.7
  dBc, pushing 9.25 % of Kv, divider margin 43.4 %, lock time 22.9 us, settled error
  +0.02 MHz: every row the blocks bench judges met at tt (the jitter rows print nothing on
  this bench, so the make target exits 1). **Still open:** Kcm is 2.6 points of Kv over the
  schematic's though the wiring's small-signal share is -0.003; the extracted devices alone
  already read +0.014 over the schematic (-0.147 against -0.161, Magic's one lumped
  source/drain area a net, kept by the merge), and the swing's weighting of the halves is
  not what the small-signal ratio reads. ss_hot and ff_cold not run on this drawing; the
  fixed cap and pump current not set again on the extraction.
- **Time:** on Magic's "rc" netlist (2,192 resistors) the tuning bench's ends run took 6 min
  against 70 s on the schematic, on the unmerged "c" netlist (167 MOS instances) 3.6 min;
  merged (37 instances, m = fingers), the blocks bench took 6.1 / 7.8 / 6.2 min against 6.0
  min on the schematic at tt. Both unmerged runs also stopped 24 ps past the count's window
  on a last step of 3e-24 s (12 of the 16 ends points); `benches/osc_tune.sp` now runs
  25.1 ps past it, off the 2.4 ps grid, and ran all 16.

## Logic flow
- **No slack, routing or antenna failure met:** the first routed run of the stock flow
  (flow/config.mk, flow/constraint.sdc as they stand) met every row: 0 routing and 0 antenna
  violations, worst setup/hold slack +1.326/+0.189 ns at slow and +3.245/+0.103 ns at fast
  with the 5 % derate (run **flow**, `signoff sim signoff/pll.toml flow`, the extracted
  routed layout). The flow repaired 62 hold endpoints with 59 buffers, to its 0.1 ns margin,
  before routing; no constraint or RTL was changed for timing.
- **The activity reader stopped on the simulator's VCD:** `flowreport activity` refused the
  Icarus VCD of the logic in lock ("$dumpall is not read"). **Why:** Icarus writes the
  parameters' values in a `$dumpall` block before `$dumpvars`, and the reader took every
  dump block other than `$dumpvars` for a gap in the record. **Change:** `$dumpall` is read
  as values that stand, like `$dumpvars` (no transitions counted); `$dumpoff` and `$dumpon`
  still fail, and parameters are not counted. The logic's mean activity in lock then read
  0.0298 transitions per bit per clk_logic cycle (1001 bits, 2500 cycles).
