Review table
============

Each finding of the design review of the plan (R1-R13, and L1-L5 on the locked rows), of
the second review of the plan (S1-S3), of the review of the first loop (D1-D7), the
hazards of the drawn bank's layout (B1-B3), the review of the logic, the model and the
corners (E1-E7) and the review of the jitter estimate, the trim and the drawn bank's return
(F1-F3), with
the test or run that covers it and its latest result. Figures are from the schematic but
where a row names the extracted bank (**bank**: ``signoff run signoff/bank.toml`` on the
drawn bank alone; since commit ead6ea8 every bench of ``signoff/pll.toml`` runs on the
drawn bank's extraction, so the F rows' figures from CI at c24bcf3 are the extracted
bank's with the other blocks schematic, and rows that name an earlier run are the bank's
schematic). "CI" is
``.ci/run`` (``make test``: ``signoff run`` of ``signoff/bank.toml`` and
``signoff/pll.toml``) on a clean clone at commit 99bc501 where a figure names it without
another commit (earlier rows name c1ff5bd or c184d0f); **loop-transistor** is ``make loop-transistor`` at tt at the same commit,
the loop bench with its settling run on the whole transistor loop. The runs named
**blocks**, **loop**, **pump-mc**, **pump-tt**, **pump-tt-before** and **CI-earlier** are
the datasheet's earlier runs of the same circuits, with the benches before this version's
changes to their point sets, the pump's search and the loop's settling run; **crossings**
is ``make crossings`` with this version's benches (datasheet, "Runs"). Figures marked (model) come from the loop model fitted
to the schematic benches of the same run. A finding whose part is not built says so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - Id
     - Finding (short)
     - Test or run
     - Latest result
   * - R1
     - MOS varactors at VDD/2 sit below their C-V turn: no Kv at lock
     - ``blocks`` bench: tuning of all bands (Kv at the lock point, Kcm from +/-50 mV of common mode at vd = 0); ``benches/bridge_cv.sp`` (C-V of each half)
     - taps at vcmc +/- It Rt put both halves on the turn; Kv at the lock point 245.9 / 173.2 / 206.6 MHz/V, Kcm at vd = 0 +4.1 / +5.1 / +1.6 MHz/V, Kcm/Kv +1.7 / +2.1 / +0.7 % (tt / ss_hot / ff_cold; **blocks**); +1.3 to +2.9 % at the four crossings (**crossings**); the bridge's C-V is on the oscillator page (an earlier run, the rppd string's taps)
   * - R2
     - a binary search ends up to a whole band off
     - logic bench cases with the target at each band's edge
     - the binary search is followed by a neighbour step that keeps the nearer of the two codes around the target (``rtl/band_search.sv``): 16 band-edge cases (either side of each edge, and beyond both ends) lock in the nearer band, 18.6-22.9 us (``logic`` bench, model around the Verilated logic; CI)
   * - R3
     - the transistor loop can't show the logic's count; clocks sample on the edge
     - ``loop`` bench's divider_count row; div2_ref toggles on ref's falling edge
     - div2_ref on the falling edge (clk_logic 8.000 ns and div2_ref toggling at the four crossings, **crossings**); the logic co-simulated in the loop (Icarus through d_cosim) reads SHORT = 8 at every valid read from 450 ns after the release: divider_count_error 0 at tt, ss_hot and ff_cold (61 reads each, CI, the settling run on the behavioural oscillator and /30, counting fb_mon of the transistor /4); on the whole transistor loop at tt 0 (42 reads, **loop-transistor**); the transistor /30's count over ten cycles on transistors alone: tr10_count_error 0 at every corner (CI)
   * - R4
     - a PFD of kit flip-flops overlaps up and down 0.5-0.7 ns
     - ``pump`` bench: overlap and static phase error at every corner and over mismatch
     - transistor PFD of resettable latches: overlap 155.6 / 208.3 / 111.9 ps at the lock vd (CI, the pump bench); static phase error, worst of vd = -0.7 V, lock, +0.7 V with nominal devices: -2.35 / -5.10 / +2.34 ps at tt / ss_hot / ff_cold (CI); over ten mismatch samples -16.5 to +15.0 / -24.4 to +21.5 / -12.2 to +12.5 ps (CI): rows static_phase_error and static_phase_error_corners met
   * - R5
     - the monitor flags a locked loop after every lock
     - logic bench: lock from reset and re-calibration count false flags
     - the monitor reports but does not flag a window while searching or settling; false_flags 0 over 62 cases, monitor error at lock 0 % (``logic`` bench, model around the Verilated logic; CI)
   * - R6
     - counts of fb_mon made in the clk_logic domain alias
     - logic bench at +8 % and -8 %; the flow times both clocks
     - fb_mon is counted in its own domain and the count crosses by a two-flop handshake: fast_8pct and slow_8pct lock (bands 7 and 0) with the held window within 0.01 % of the expected count (``logic`` bench, model around the Verilated logic; CI); the flow's timing is not built yet
   * - R7
     - a stopped clock leaves the status at locked
     - logic bench with ref stopped and fb stopped; reset test
     - ref_stopped clears lock in 181 ns and relocks in 16.8 us once ref returns; fb_stopped clears lock in 56 ns and ends in cal_fail (``logic`` bench, model around the Verilated logic; CI); the Icarus reset test: no unknown output after reset (reset_unknowns 0)
   * - R8
     - the sequencer can wait for lock forever
     - logic bench: a case that passes the search but can't lock, and one with no band in reach
     - cal_cannot_succeed and cal_cannot_succeed_near end in cal_fail at 27.5 us with lock never high; no_band_in_reach flags 7.12 GHz on the monitor (``logic`` bench, model around the Verilated logic; CI)
   * - R9
     - the tuning range misses 7.35-7.65 GHz at ss_hot and ff_cold
     - rows osc_low and osc_high at every corner (``blocks``)
     - f_low 6.773 / 6.645 / 6.901 GHz, f_high 8.246 / 8.200 / 8.291 GHz (tt / ss_hot / ff_cold; **blocks**): met at every corner, and at the four crossings (6.533-7.035 and 8.063-8.441 GHz, **crossings**); tt reaches the design target <= 6.84 GHz but not >= 8.25 GHz (8.246)
   * - R10
     - the third pole sat at 2.4 x the bandwidth; a floating C2 counts twice
     - filter sized from the third-order response; the model's bandwidth and peaking rows; ``loopcalc`` tested against the closed form
     - C2 = 0.2 pF floating + 0.2 pF to vss a line (0.6 pF in the half circuit as drawn; fitted with the bank, pump and wires on the lines 0.838 / 0.858 / 0.718 pF); the model's third-order response: third pole 5.26 / 4.55 / 6.86 MHz, bandwidth 2.23-3.65 MHz and peaking 0.73-1.05 dB over the lock point and the window's ends at tt / ss_hot / ff_cold (**blocks**, model): rows met; the model's filter against the closed form is in its tests (``make cpp-test``)
   * - R11
     - peaking passes 1.5 dB at ff_cold with zeta 1.2
     - peaking and bandwidth rows at every corner (model)
     - zeta ~1.5 built (R 38 kohm, C1 18 pF); peaking at most 1.05 dB (ff_cold, the window's high end), 0.73-1.05 dB over the three corners and three points (**blocks**, model): met
   * - R12
     - a bridge of 1.4 steps leaves no overlap margin
     - band_overlap row at every corner; bank_overlap on the drawn bank
     - least overlap 38.5 / 32.2 / 45.5 % (tt / ss_hot / ff_cold; **blocks**), 28.8-47.9 % at the four crossings (**crossings**): met; the bridge's least span is 240.8 / 232.0 / 253.8 MHz, 1.43 / 1.28 / 1.64 mean band steps (design target 1.6, not met at tt and ss_hot); the drawn bank is not built yet
   * - R13
     - the transistor loop run outgrows 30 minutes
     - ``loop`` bench: seconds_per_us per corner; the specification's two runs where the whole transistor loop passes 30 minutes
     - the whole transistor loop costs 3446 s per us at tt (**loop-transistor**: 49 minutes for its 850 ns settling run, 61 for the bench), over 30 minutes; CI's loop bench therefore settles on the behavioural oscillator and /30 around the transistor detector, pump, filter, bias, bridge and clock dividers (298 / 263 / 284 s per us, the bench 13.9 / 14.5 / 13.5 minutes at tt / ss_hot / ff_cold, CI) with ten cycles on transistors alone; settle_on_transistors 0 (the stretch row) at every corner in CI, 1 in **loop-transistor**
   * - L1
     - divider_count had only max = 0
     - the locked row has min = max = 0
     - divider_count_error = 0 (min = max = 0) at tt, ss_hot and ff_cold (**loop**)
   * - L2
     - static phase error over mismatch ran at tt only; signed figures could pass by sign
     - ``pump`` bench at all three corners over 10 samples; symmetric rows
     - signed figures, symmetric rows; ten samples at each corner: -16.5 (sample 8) to +15.0 ps at tt, -24.4 (sample 8) to +21.5 ps (sample 2) at ss_hot, -12.2 (sample 8) to +12.5 ps (sample 2) at ff_cold (CI): met
   * - L3
     - Kcm is zero by construction with nominal devices
     - ``ref_spur_mismatch``: ``blocks`` over 10 mismatch samples at tt (pump, varactors, rppd)
     - Kcm is not zero even nominally (the varactors' bulk is the substrate): +4.1 / +5.1 / +1.6 MHz/V at vd = 0 (CI); over ten samples at tt the spur -95.6 (sample 6) to -111.1 dBc (sample 4) (row ref_spur_mismatch, CI): met; nominal spur -102.2 / -96.7 / -99.5 dBc (CI)
   * - L4
     - the two-run fallback had no rows
     - lock_tr10_count, lock_tr10_sign at every corner; settle_on_transistors
     - the ten reference cycles on transistors alone (``benches/loop_tr10.sp``, started in lock a set phase off, 217-262 ps): tr10 count error 0, corrections the right way (least 8.6 / 7.4 / 9.8 mV) at tt / ss_hot / ff_cold (CI); settle_on_transistors 0 at every corner in CI (the settling run is the behavioural one), 1 at tt in **loop-transistor**
   * - L5
     - the drawn bank's overlap over the bridge's whole range
     - bank_overlap row on vd within +/-0.7 V
     - not built yet (layout)
   * - S1
     - the 7.5 GHz output was the bare tank: no buffer, the multiplexer's 40 fF a side detunes it
     - ``obuf`` (7.5 GHz CML buffer) between the tank and ck7g5_p/n; the tuning bench, the loop bench and the power include it with 40 fF a side
     - fixed: obuf between the tank and ck7g5_p/n loads the tank in every tuning and loop figure; it swings 0.95 / 0.81 / 0.76 / 1.03 V pk-pk diff into 40 fF at ss_cold / ff_hot / ss_bcs / ff_wcs (**crossings**); 0.92 / 0.88 / 0.90 V at tt / ss_hot / ff_cold on the dividers page (``benches/div_obuf.sp``, before the bias's repairs for the crossings; not re-run)
   * - S2
     - the monitor is silent whenever the loop is out of lock
     - logic bench case with a 5 % error that must flag
     - the monitor reports and flags every complete window outside the search and settling states, after cal_fail and loss of lock too: cal_cannot_succeed and no_band_in_reach flag, the held error is within 0.04 % (``logic`` bench, model around the Verilated logic; CI)
   * - S3
     - lock stays high on a loop slipping cycles at 0.3 %
     - logic bench case with a lasting 0.3 % error
     - the lock detector keeps a running difference of fb_mon cycles against half the clk_logic cycles and clears lock at two counts: slip_0p3pct clears lock 7.37 us into the slip and lock does not rise again (``logic`` bench, model around the Verilated logic; CI)
   * - D1
     - the range rows assume a control range (vd +/-0.7 V) that the pump can't hold (+/-0.26 V a line, 17 % mismatch)
     - ``pump`` bench: up/down mismatch at vd -0.7 V, the corner's lock vd and +0.7 V
     - the steered pump (long sources always on, steered between line and dump, one amplifier a line): compliance >= 0.45 / 0.40 / >= 0.45 V a line at tt / ss_hot / ff_cold (``pump_cp.sp``, DC sweeps); up/down mismatch at vd -0.7 V / lock / +0.7 V by charge balance: +1.97 / +1.10 / -1.01 % at tt, -0.68 / +1.07 / -1.76 % at ss_hot, -3.28 / +2.17 / -0.83 % at ff_cold (CI): within 4 % with nominal devices; the charge balance reads the mismatch on the rounded corner of charge against offset and moved it by up to 3 % against the earlier search (-0.15 / +1.14 / +1.74 % at tt, **pump-tt**; -3.9 to +1.9 % at the crossings, **crossings**)
   * - D2
     - static phase error measured only at vd = 0, where the pump is matched by symmetry
     - ``pump`` bench: lines and C1 preset at vd -0.7 V, lock vd, +0.7 V, worst printed; the loop's settled mean against the bench at the lock vd (within 5 ps)
     - static phase error by charge balance at vd -0.7 V / lock / +0.7 V: +1.15 / -1.43 / -2.35 ps at tt, +3.46 / +1.82 / -5.10 ps at ss_hot, +0.69 / +2.34 / -1.18 ps at ff_cold (CI; the earlier search read within 0.33 ps of these, **pump-tt**, **pump-mc**, **CI-earlier**); the settling run's mean less the pump bench at the loop's lock vd (spe_loop_minus_pump_ps): -0.01 / +0.72 / +0.53 ps at tt / ss_hot / ff_cold (CI, 1 us on the behavioural oscillator and /30 started on the loop's fast modes, its fb driven through div15's own output stages as in the pump bench): row spe_agreement met, at the third attempt. Before: +0.59 / +7.57 / -2.52 ps with the fast start and a tanh fb edge through 200 ohm (the detector answering to the edge's shape at ss_hot), -6.90 / -4.29 / -10.21 ps from the lock point (CI at 17ae2f6; the slow pole's tail), +6.51 / -9.32 / -3.87 ps on the whole transistor loop (**CI-earlier**, 850 ns); the whole transistor loop at tt from the fast start (**loop-transistor**, 850 ns) had not settled, +14.4 ps on the slow pole at the end: its lines sat 40 mV above the preset after 0.3 us, the transistor oscillator running about 10 MHz slower at a given vd once settled than in its first 18 ns (cause of the drift not found)
   * - D3
     - bridge taps divided from the supply: supply pushing about 0.7 Kv
     - ``blocks`` bench: supply pushing at the lock point (VDD +/-30 mV), row pushing (<= 20 % of Kv)
     - taps at vcmc +/- (Iv + vcmc/Rx) Rt: supply pushing at the lock point +7.2 / +9.1 / -10.9 % of Kv at tt / ss_hot / ff_cold (**blocks**), +9.6 / +2.7 / -11.2 / +6.8 % at ss_cold / ff_hot / ss_bcs / ff_wcs (**crossings**): row pushing met
   * - D4
     - hand-calculated loop figures misstate the corners (Icp follows VDD; C2 leaves out the bridge and wire)
     - the model's bandwidth and peaking rows, worst over the lock point and both ends of the half-band window, with Icp from the bias bench and the lines' capacitance with the bridge
     - the model with Icp from the pump deck at the corner (24.35 / 20.13 / 29.32 uA) and the half circuit fitted with the bridge and wires (C2h 0.838 / 0.858 / 0.718 pF), Kv from the corner's table: bandwidth at the window's low end / lock point / high end 3.49 / 3.41 / 2.54 MHz at tt, 3.26 / 2.23 / 2.23 at ss_hot, 3.65 / 3.06 / 2.71 at ff_cold; peaking at most 1.05 dB (**blocks**, model): rows met with Icp 24.2 uA, the pump-current trim not needed at these corners (not built). ss_hot's lock point and high end lie on one segment of the table (+0.28 to +0.49 V), so the high end's Kv fall is not resolved. Not run at the crossings, where Kv at the lock point is 159 (ss_bcs) to 301 MHz/V (ff_hot): a hand scaling by Icp R Kv (not a run) puts ss_bcs near 2.0 MHz and ff_hot near 4.0 MHz
   * - D5
     - ideal stand-ins on the control lines (ideal 150 fF; ideal sources in the tuning bench)
     - pump and spur decks load the lines with the real bank; tuning bench drives the lines through the real filter; ``loop`` prints the whole loop's open-loop error at the table's lock vd (within 2 MHz)
     - the pump and spur decks load the lines with the oscillator's bank at the lock band and pll_top's wires; the tuning bench drives the lines through the real filter; the whole loop held open at the oscillator bench's lock vd: -1.117 / -0.446 / -0.571 MHz from 7.5 GHz at tt / ss_hot / ff_cold (row open_loop_error, **loop**): met; spur -103.3 / -96.2 / -99.2 dBc on the real lines (**blocks**)
   * - D6
     - the divider chain's margin above 7.5 GHz is unmeasured
     - divider bench: highest input frequency dividing by exactly 30, row div_margin (>= 5 % over the corner's f_high)
     - highest input frequency dividing by exactly 30: >= 11.0 / 9.141 / >= 11.0 GHz, div_margin >= 33.4 / 11.5 / >= 32.7 % over f_high at tt / ss_hot / ff_cold (**blocks**); 13.9 / 28.3 / 7.0 / >= 36.4 % at ss_cold / ff_hot / ss_bcs / ff_wcs (**crossings**): row met
   * - D7
     - the crossings of the specification's ranges are not run
     - each block's shortest bench at the crossings, outside CI (``make crossings``), recorded in the datasheet and ``doc/crossings.md``
     - ``make crossings`` (``JOBS=3``, commit 18a3d86 with the crossings bench's model step, schematic, nominal devices; **crossings**) at ss_cold, ff_hot, ss_bcs and ff_wcs: bias, refbuf and div2_ref, the oscillator's start-up margin, obuf, the chain, the tuning and divider margin, the pump bench, and the loop model on the blocks bench's inputs; 30 of 32 runs completed. At ff_hot the tuning and model benches stopped in ``tuning.sh``'s ends run (band 4 at vd = -0.7 V, "Timestep too small" on the last step, at 3.5 ns); ``osc_tune.sp`` now runs 24 ps past its counting window, and the two were made again at ff_hot with it. Met wherever run: f_low 6.53-7.04 GHz, f_high 8.06-8.44 GHz, overlap >= 28.8 %, pushing -11.2 to +9.6 %, div_margin >= 7.0 %, static phase error within +/-6.3 ps, peaking <= 1.29 dB, lock time 18.6 us. Missed: the bandwidth (*model*), 1.97 MHz at ss_cold (window's high end, 0.13 under 2.1), 4.07 MHz at ff_hot (low end, 0.17 over 3.9), 1.94 MHz at ss_bcs (lock point, 0.16 under), 4.10 MHz at ff_wcs (low end, 0.20 over). By the model with only Icp scaled (analysis), equal margin needs 24.7 / 22.8 / 30.2 / 20.0 uA (x 1.20 / 0.90 / 1.26 / 0.82 of the pump as built): no one scale serves the slow and fast crossings; the transistor loop was not run at the crossings; recorded in the datasheet and ``doc/crossings.md``
   * - B1
     - the drawn bank: asymmetry between the bridge's halves (wires, varactor placement, the rppd) turns a common-mode step of the lines into differential tuning, and the bridge's cancellation is lost
     - the halves drawn symmetric about the block's axis, each half's varactors interleaved, the bridge rppd side by side (``layout/bank.py``); Kcm and Kcm/Kv on the extracted bank at every corner (blocks bench, ``tuning.sh``'s common-mode points), against the schematic's +1.7 / +2.1 / +0.7 %
     - drawn: the bridge's section is exactly symmetric about the axis on every drawing layer (a mirror check of the shapes of ``layout/bank.py``'s GDS), and its two halves are mirror images of each other about the rows' middle line (ap<->bp, vtp<->vtn: both rows alike, four buses each; a gate's one stub against a source/drain's two, so the halves weigh alike on the tank); the switched units not exactly (one fixed cap_cmim with its plate on outn, strips one pitch apart). On the extracted bank alone (``benches/bank_cm.sh``, tt, code 0): the wiring's share of the common-mode ratio dC/dvcm over dC/dvd at vd = 0 is -0.002 (rc) / -0.003 (merged c) against +0.026 / +0.025 in the first draw; bridge nodes' wiring ap 39.3 / bp 43.4 fF (28.5 / 37.7) (design failures, Drawn bank, attempts 2a-2d). Kcm in the loop on this drawing (**blocks-extracted-sym**, tt only, fixed cap 95 fF): 9.23 MHz/V, 4.3 % of Kv (attempt 1, fixed cap 57 fF: 28.2 MHz/V, 13 %; schematic +1.7 %), bandwidth 2.57 MHz (2.37 over the window), every row of the blocks bench met at tt; ss_hot and ff_cold not run. Redrawn for less wiring (**bank-wiring**, ``make bank-cm``): the wiring's share of the common-mode ratio +0.001 / +0.002 / +0.001 at tt / ss_hot / ff_cold; in the loop (**blocks-extracted-wiring**, every corner): Kcm 9.68 / 10.38 / 6.48 MHz/V (4.6 / 4.7 / 2.9 % of Kv), bandwidth 2.51 / 2.36 / 2.86 MHz (2.49 / 2.31 / 3.33 over the window), every design row of the blocks bench met at every corner; ``signoff/pll.toml`` has simulated the extracted bank since ead6ea8 (CI at c24bcf3)
   * - B2
     - the drawn bank: the switches' and wires' series resistance lowers the tank's Q (less swing, less start-up margin, more phase noise)
     - wide, short tank wires and switch straps with several vias; the tank's swing and the oscillator's start-up margin on the extracted bank at every corner (blocks bench: amp_diff_min_v; ``osc_gm.sp``), the bank's own capacitance and loss at 7.5 GHz on the extracted block alone (the bank bench of ``signoff/bank.toml``)
     - the bridge's buses widened after the first draw's 25-28 ohm feeds took the tank's Q at band 0 from 35.8 to 25.6 (design failures, Drawn bank); now 1.7 / 0.5 ohm and Q 36.3 / 32.3 at band 0 / 7, vd = 0, tt (an AC check of the extracted netlist outside the benches); redrawn for less wiring (**bank-wiring**, the bank bench, rc): Q 36.1 / 32.4 at codes 0 / 7, vd = 0, tt, against 38.8 / 33.4 before (the bridge's narrower buses and single Via1 a stub); the swing and start-up margin on the extracted bank not run yet
   * - B3
     - the drawn bank: wire capacitance shifts the bands (f_low, f_high) and the bridge's share of the tank, and with it the overlap of adjacent bands
     - the rows osc_low, osc_high and band_overlap on the extracted bank at every corner (blocks bench), and bank_overlap on the extracted block alone (``signoff/bank.toml``, the least overlap of adjacent codes' capacitance ranges over vd = +/-0.7 V at 7.5 GHz); the extracted wiring capacitance (signoff's pex figure) against the schematic's estimated wire loads
     - **bank-sym** (``signoff run signoff/bank.toml``, extracted, rc, the bridge redrawn for B1): 476.7 fF of wiring; bank_overlap 49.2 / 40.9 / 56.1 % at tt / ss_hot / ff_cold against 47.7 / 39.9 / 54.2 % on the schematic: met; the step a code and the bridge's span fall by about 19 % (16.6 against 20.6 fF and 34.1 against 42.1 fF at tt). Redrawn for less wiring (**bank-wiring**, commit d4d8a24): 432.5 fF of wiring; bank_overlap 50.95 / 42.80 / 57.80 %: met; the wiring in the tank's C at code 0, tt, 49.7 fF from 56.8 (switch nodes 22.3, bridge nodes 14.4, tank nodes 13.0), the step falls by 18-20 %, the span by 15 % (16.8 and 35.9 fF at tt); the oscillator rows on the extracted bank not run yet on CI (``signoff/pending``: layout)
   * - E1
     - the tuning table read the oscillator before its lines settled: the varactors' start-up charge lands on the lines (+25-33 mV of vd) and the bridge taps, and the tail source's gate moves too; the settled oscillator ran 6.6 MHz slow at the table's lock vd (tt), and the lock vd, the pump bench's middle point, the model, the behavioural oscillator and the open-loop preset carried it
     - each table point at the lines' measured mean vd over its count (tuning.tsv: vd, vd_set, vcm_meas, vbp, vbn), the lock band's rows either side of the lock point and one at it counted again over 52-60 ns, ``lock_vd.sh`` ending on a 52-60 ns point (since CI at 5ead340 the pump and loop benches read the blocks bench's own table at the corner instead, ``benches/osc/CORNER.tsv``, kept by ``benches/osc_tables.sh`` and compared with the fresh one in every CI run: rows osc_table_rows and osc_table_df); row settled_error (own): a 150 ns run preset at the table's lock vd, counted over its last 10 ns, less the table at the vd its lines hold there, +/-1 MHz at every corner; row open_loop_error counted on settled lines (a kick run, then a run with each kicked node preset its kick short of its place); the settling run's rows on the corrected table; ``make loop-transistor`` at tt, ss_hot and ff_cold
     - settled_error -0.09 / +0.25 / +0.36 MHz at tt / ss_hot / ff_cold (CI at c1ff5bd): met; lock vd -38.6 / +334.6 / +286.5 mV (was -66.8 / +323.6 / +265.3); open_loop_error -0.047 / +0.626 / +0.572 MHz on lines 0.6 / 0.4 / 1.9 mV from the lock vd, drifting 0.5 / 0.0 / 0.1 mV over the count (was -1.117 / -0.446 / -0.571 on unsettled lines, CI at c184d0f); the settling run's rows met at every corner (spe_agreement +0.17 / +0.60 / +0.78 ps, model_agreement 11.3 / 16.4 / 7.5 %); the whole transistor loop from the same fast start at tt / ss_hot / ff_cold (**loop-transistor** at c1ff5bd, 850 ns): 270.1 / 269.4 / 270.0 ps step; largest error over the last 50 cycles 2.65 / 0.63 / 2.11 ps; mean less the pump bench -1.42 / -2.39 / -0.27 ps (+/-5); model gap 10.0 / 12.0 / 8.0 % (+/-20); SHORT - 8 = 0: met at every corner (at c184d0f, tt: +15.6 ps, not settled); **CI** at d21d5aa, the pump and loop benches on the kept tables: settled_error -0.09 / +0.21 / +0.29 MHz, open_loop_error -0.057 / +0.617 / +0.582 MHz, spe_agreement +0.29 / +0.53 / +0.57 ps, model_agreement 11.0 / 12.1 / 8.5 %, osc_table_rows 0 and osc_table_df 0 MHz at every corner: met; CI 57.1 minutes
   * - E2
     - the model reads Kv between table rows as a chord: at ss_hot's window end (+0.47 V) 172.5 MHz/V where the curve's slope is about 153, and the bandwidth there falls under 2.1 MHz
     - Kv from a monotone cubic through the rows (Fritsch-Carlson) in pllmeasure and the model's oscillator alike, with tests (a curve whose slope the chord misses by 16 % read within 2 %; too few rows refused); a 2-bit pump-current trim ((8 + code)/9 of the pump's reference) that the sequencer sets at the release from the band search's kept count, in the pump, the logic, the model, the logic bench (72 cases) and every bench that runs the pump (``pllmodel trim-code``; the loop bench holds the code on the pins, checked after the release); the bandwidth and peaking rows at the lock point and both window ends at every code the count can read; rows of the project's own bandwidth_window (41 dies over the window) and pump_compliance (at the code in use); fault trim_bits_swapped (logic bench); ``make crossings`` again
     - **CI** at 99bc501 (schematic, *model* for the bandwidth, figures as e2-sim's): met at every corner; fault trim_bits_swapped caught (then out of ``signoff/pll.toml`` until **CI** at 5b071e2, where it is caught again); **loop-transistor** at 26b2fb5 with the code held: mean less the pump bench -1.61 / -1.75 / -1.19 ps, model gap 9.9 / 9.6 / 5.9 %, largest error 2.97 / 0.68 / 0.83 ps: met. **e2-sim** (``signoff sim`` at tt / ss_hot / ff_cold, schematic, *model* for the bandwidth): codes 0 / 2 / 2 at the lock points; bandwidth 3.07 / 2.42 / 3.43 MHz (untrimmed with the smooth Kv 3.45 / 2.17 / 3.61), over the window 2.94-3.43 / 2.42-3.06 / 2.89-3.70 MHz, peaking 0.88 / 0.85 / 0.94 dB, compliance 0.450 / 0.375 / 0.450 V: met; the loop bench at the code: lock 1.32 / 1.88 / 2.48 ps, model_agreement 10.8 / 12.0 / 8.3 %, spe_agreement +0.18 / +0.54 / +0.49 ps: met; fault trim_bits_swapped: 6 failed checks on a patched copy by hand. **e2-crossings**: ss_cold and ss_bcs inside; ff_wcs 3.93 MHz at its three points and 4.20 over its window, ff_hot 3.94 over its window: open (``signoff/pending``: crossings_bandwidth; page "Pump-current trim"); **CI** at d21d5aa: bandwidth 3.07 / 2.42 / 3.43 MHz, over the window 2.94-3.43 / 2.42-3.06 / 2.89-3.70, peaking 0.88 / 0.85 / 0.94 dB: met
   * - E3
     - the pump's common-mode feedback acts only during the up/down overlap: in lock the lines' common mode drifts under vcmc (about 40 mV at ff_cold, time constant near 12 us), and the pump, spur and compliance benches hold it at vcmc
     - rows of the project's own at every corner: the resting common mode within +/-15 mV of vcmc, the common-mode loop's time constant <= 1 us, compliance and static phase error at the resting common mode; the settling run's common-mode drift over its last 200 ns
     - not built: the common-mode correction and its rows are on ``signoff/pending`` (common_mode_authority)
   * - E4
     - the automatic band search writes the kept code one edge before the sequencer releases the detector, so a band change lands on the release
     - the band held a settling time before pfd_en rises in every mode (``RELEASE_SETTLE``, 3 clk_logic cycles, 24 ns: the tank settles 4-7 ns after a switch from band 4 to 3 at tt and ss_hot and 12 ns after 011 -> 100 at ff_cold; state RELEASE); logic bench: every rise of pfd_en at least 24 ns after the band's last change, in every case, and cases release_after_band_change (ff_cold's 011 -> 100) and manual_short_settle; a short transistor run through an automatic band change and release counting 30 tank cycles a feedback cycle
     - ``bash benches/logic.sh`` (*model* around the Verilated logic, 80 cases, failures = 0): release_band_hold_min_ns 24.0; the search kept 4 after counting 3 and released 24.0 ns after the switch; the logic before the change failed 43 of the 80 cases on that check (0 ns); the manual release of the loop benches unchanged (band at the 4th clk_logic edge, pfd_en at the 7th, before and after the change, by a one-off Icarus run of the logic, not kept); the transistor run through an automatic release at ff_cold (``benches/loop_band_release.sp``, by hand, schematic): band 3 at 7.597 GHz switched to band 4 at 20 ns, released 24 ns later; the tank ran up to 8.04 GHz 3.5-5.5 ns after the switch and was within 0.15 % of band 4's 7.438 GHz 12 ns after it; 30 tank cycles in each of 13 feedback cycles counted from half a tank period before each fb edge (no cycle lost), while ``pllmeasure tr10``, counting from the fb edge, read one 29 (the edge 4 ps after a tank crossing): its count, the loop bench's step and the row are not built (``signoff/pending``: band_settle_before_release); **CI** at d21d5aa: the logic bench 80 cases, failures 0, release_band_hold_min_ns 24.0, false_flags 0, reset_unknown_outputs 0: met
   * - E5
     - the re-run budget never refills: three losses of lock however far apart end in cal_fail
     - the budget refilled after a lock held 2^16 clk_logic cycles (524 us; ``pll_logic_pkg`` gives why: a loop that can't hold lock slips out sooner); logic bench cases rerun_refill_spaced (three reference stops of 2 us, 1 ms apart: all re-lock, no cal_fail) and rerun_budget_within_span (three stops each 100 us after the re-lock: cal_fail), with loss_of_lock_recal (three losses 5 us after each lock: cal_fail)
     - ``bash benches/logic.sh`` (*model* around the Verilated logic, 78 cases, failures = 0): spaced stops re-lock 19.81-19.82 us after each, no cal_fail, the budget full 2 us after the span and not at 0.99 of it; within the span the third stop ends in cal_fail with the pump preset and the detector held; the logic before the refill failed rerun_refill_spaced (cal_fail at the third stop); **CI** at d21d5aa: the logic bench 80 cases, failures 0, release_band_hold_min_ns 24.0, false_flags 0, reset_unknown_outputs 0: met
   * - E6
     - the monitor flags at 11 counts of 2048 (0.537 %), so errors just beyond 0.5 % raise no flag
     - a threshold that flags every error beyond 0.5 % and never a locked loop: a reading 10 or more counts from 2048 (``pll_logic_pkg``: with the count's +/-1, always flagged beyond 0.488 %, never within 0.439 %, by the window's phase between); logic bench cases monitor_fast_0p52pct, monitor_slow_0p52pct (must flag) and monitor_fast_0p45pct, monitor_slow_0p45pct (the reading within 0.1 %, the flag printed)
     - ``bash benches/logic.sh`` (*model* around the Verilated logic, 76 cases, failures = 0, false_flags = 0): held +/-0.52 %, MON 2059 / 2038 against 2058.65 / 2037.35, both flagged (2038 is 10 counts off, unflagged by the former threshold of 11); held +/-0.45 %, MON 2057 / 2039 (-0.0105 / +0.0106 % against the model), not flagged; **CI** at d21d5aa: the logic bench 80 cases, failures 0, release_band_hold_min_ns 24.0, false_flags 0, reset_unknown_outputs 0: met
   * - E7
     - the flow bench's time-out against its CI run; the datasheet's list of what was run names older states
     - the flow's minutes from its CI run (at most twice it); the datasheet's lists from the landing's CI run
     - the flow bench's time-out 14 minutes, under twice its CI run (7.8 minutes at d21d5aa, 7.1 at 5ead340); the datasheet's lists of what was run from this landing's CI run at d21d5aa ("What was run and what wasn't")
   * - F1
     - the bridge taps' noise is in no source of the jitter estimate, and it is the largest: vbp, vbn = vcmc +/- It*Rt from one current, so It's noise and its mirrors' move the taps apart, which tunes the tank as -vd does
     - a sixth source ``taps`` (``benches/taps_noise.sp``: ``.noise`` of v(vbp, vbn) on the bias cell with the oscillator on its taps and ibn_vco, the bank at the lock band, the lines held at the lock point; ``pllmodel jitter`` takes it through the control-voltage transfer as -vd, gain one), run by ``benches/jitter.sh`` at every corner, which fails with any of the six sources left out (``--require``); its share printed (jitter_estimate_taps_ps) and in the dump; the model's tests: a flat taps density through a weak loop against its integral (5.602 ps, a factor 2 caught), the taps against res at every frequency, each source left out in turn and garbled taps files failing with nothing printed; the phase-noise rows against the architecture's budget with it; a 6 pF cmim across the taps (``cells/bias.spice``: the difference's pole at 1.06 MHz, 5.3 before)
     - **blocks-taps** (``signoff sim`` at 3fa0d94, tt / ss_hot / ff_cold, schematic and *model*, estimates): v(vbp, vbn) 132 / 155 / 114 nV/rtHz at 1 MHz, led by XMVW, XMVA and XMVX (27 / 20 / 16 % at tt); taps' share 0.605 / 0.568 / 0.410 ps; jitter 0.695 / 0.702 / 0.517 ps: jitter (1.5 ps), its stretch and jitter_budget (0.8 ps) met; in band -97.2 / -96.6 / -99.9 dBc/Hz, the taps 77 / 69 / 58 % of it: inband_phase_noise missed (``signoff/pending``); every other figure of the run equal to CI's at d21d5aa. Not covered yet: the taps' gain of one checked on transistors (a short oscillator run with a small differential tap step), the taps and the oscillator's tail made quieter, and the taps' parametric path in the free-running oscillator's own figure (osc_phase_noise stays the frozen-point estimate; the taps alone would read -92.8 / -93.7 / -95.5 dBc/Hz free-running); **CI** at c24bcf3 (extracted bank, with the 6 pF): taps' share 0.335 / 0.451 / 0.327 ps, jitter 0.476 / 0.593 / 0.436 ps (jitter_budget met; 0.813 at ss_hot before the 6 pF, tables run at ead6ea8), in band -99.6 / -97.8 / -100.2 dBc/Hz, the taps 58 / 66 / 64 % at 1 MHz: the in-band row still open; the gain check on transistors and quieter taps not built
   * - F2
     - band and trim are set once, and a temperature drift after lock (about 0.44 MHz/°C at fixed vd on a slow die, 73 MHz over the range, against a band step near 170 MHz) walks the loop out of its bandwidth and then out of range; the model's window stops at half a band step while the neighbour choice can keep a band one count further out
     - not built: the band step chosen against the bridge's span so that every band reaches the whole drift beyond its calibration window's far end; rows drift_vd, drift_bandwidth and drift_peaking from a tuning run at the range's other temperature at every CI corner; a logic bench case with the tuning table moved from one temperature's to the other's after lock
     - open: not built (``signoff/pending``: temperature_drift); the model's window one count wider than half a step: missed at ss_hot's slow end at code 2 (under 2.1 MHz; the model's response worked from the ss_hot table, no bench runs it), not in the rows; on the extracted bank band 1 at vd = 0 reads 7.576 GHz at ss_hot and 7.504 GHz at ss_cold (72 MHz; **CI** at c24bcf3 and **crossings-ead6ea8**), against a step of 142 MHz and about 100 MHz of reach from vd = 0 to +0.6 V
   * - F3
     - the tank's budget does not close on the extracted bank: its wiring adds 58.6 / 61.0 / 55.8 fF across the tank at code 0 and cuts the step and the bridge's span by about 19 %, so f_high falls to about 7.61 GHz at ss_hot and under 7.65 GHz at the ss_cold and ff_wcs crossings
     - the bank redrawn for less wiring (``layout/bank.py``: bridge buses 0.6 um wide 1.2 um apart, the switch strips' Metal2 short with Via2-Via4 on a bar past them, Metal5 off the switches, the tank buses nearer the axis); ``signoff run signoff/bank.toml`` (DRC, LVS, extraction, bank_overlap, the fault bank_via); the wiring per node class (``layout/bank_caps.py``, ``make bank-cm``); ``make blocks-extracted`` at tt, ss_hot and ff_cold; the fixed cap set on the extraction (78 fF, from 95) and the bank given its layout in ``signoff/pll.toml`` (every bench on the merged C-only extraction, ``make bank-netlist`` in the build); ``make crossings`` on it
     - **bank-wiring** (commit d4d8a24, extracted): SIGNOFF PASS; wiring across the tank at code 0 50.8 / 53.0 / 48.4 fF (from 58.6 / 61.0 / 55.8), the bridge's span loses 15 % (from 19 %), the step still 18-20 % (the switch PCell's own facing Metal1, about 19 fF of x2p-x2n's 24.4); **blocks-extracted-wiring** (commit e7e37b1, the oscillator, spur and model on the extracted bank, the rest schematic): f_high 7.738 / 7.684 / 7.796 GHz (>= 7.65, met), f_low 6.658 / 6.535 / 6.785 GHz, bandwidth 2.51 / 2.36 / 2.86 MHz, Kcm 9.68 / 10.38 / 6.48 MHz/V: every design row met at the three corners. Not run then: the crossings, the pump and loop benches and CI on the extraction (run since, below); **tank-budget** (ends of every band, extracted): at 95 fF f_high 7.616 GHz at ss_cold and 7.569 at ff_wcs (missed), at 78 fF 7.785 and 7.733; **CI** at c24bcf3 (every bench on the extracted bank): f_high 7.902 / 7.860 / 7.949 GHz, f_low 6.762 / 6.643 / 6.883, overlap 43.1 / 36.3 / 50.4 %, bandwidth 2.27-3.38 MHz over the windows, every row met but the phase-noise rows (pending); **crossings-ead6ea8**: f_high at least 7.736 GHz (ff_wcs), the bandwidth over ss_bcs's window 1.99 MHz (pending: crossings_bandwidth)
