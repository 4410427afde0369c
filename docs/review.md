# Review table

Each finding of the design review of the plan (R1-R13, and L1-L5 on the locked rows), and
of the second review of the plan (S1-S3), with the test or run that covers it and its latest
result. Figures are from the schematic (no block is drawn yet); "CI" is `signoff run
signoff/pll.toml` in `make test`. A finding whose part is not built says so.

| Id | Finding (short) | Test or run | Latest result |
|---|---|---|---|
| R1 | MOS varactors at VDD/2 sit below their C-V turn: no Kv at lock | `blocks` bench: tuning of all bands (Kv at the lock point, Kcm from +/-50 mV of common mode); `benches/bridge_cv.sp` (C-V of each half) | taps vbp/vbn = 0.85/0.15 VDD put both halves on the turn; Kv at the lock point 266 / 186 / 273 MHz/V, Kcm -3.5 / +3.2 / -22.8 MHz/V, Kcm/Kv -1.3 / +1.4 / -8.4 % (tt / ss_hot / ff_cold; CI, `blocks`); bridge C-V in the oscillator page |
| R2 | a binary search ends up to a whole band off | logic bench cases with the target at each band's edge | not built yet (logic) |
| R3 | the transistor loop can't show the logic's count; clocks sample on the edge | `loop` bench's divider_count row; div2_ref toggles on ref's falling edge | div2_ref on the falling edge built and checked (`benches/div_refbuf.sp`: clk_logic moves only on ref's falling edges); the count comes with the logic: not built yet |
| R4 | a PFD of kit flip-flops overlaps up and down 0.5-0.7 ns | `pump` bench: overlap and static phase error at every corner and over mismatch | transistor PFD of resettable latches: overlap 157 / 211 / 113 ps, static phase error -2.7 / -3.4 / -1.8 ps (tt / ss_hot / ff_cold, nominal), worst over 10 mismatch samples -14.0 / -18.7 / -10.0 ps (CI, `pump`) |
| R5 | the monitor flags a locked loop after every lock | logic bench: lock from reset and re-calibration count false flags | not built yet (logic) |
| R6 | counts of fb_mon made in the clk_logic domain alias | logic bench at +8 % and -8 %; the flow times both clocks | not built yet (logic) |
| R7 | a stopped clock leaves the status at locked | logic bench with ref stopped and fb stopped; reset test | not built yet (logic) |
| R8 | the sequencer can wait for lock forever | logic bench: a case that passes the search but can't lock, and one with no band in reach | not built yet (logic) |
| R9 | the tuning range misses 7.35-7.65 GHz at ss_hot and ff_cold | rows osc_low and osc_high at every corner (`blocks`) | f_low 6.794 / 6.648 / 6.935 GHz, f_high 8.310 / 8.212 / 8.365 GHz (tt / ss_hot / ff_cold; CI, `blocks`): met at every corner; tt reaches the design targets <= 6.84 and >= 8.25 GHz |
| R10 | the third pole sat at 2.4 x the bandwidth; a floating C2 counts twice | filter sized from the third-order response; the model's bandwidth and peaking rows; `loopcalc` tested against the closed form | C2 = 0.2 pF floating + 0.2 pF to vss a line (0.6 pF in the half circuit); hand calculation 2.91 MHz, 0.79 dB at Kv 200 MHz/V (`build/bin/loopcalc`); the model's rows are not built yet |
| R11 | peaking passes 1.5 dB at ff_cold with zeta 1.2 | peaking and bandwidth rows at every corner (model) | zeta ~1.5 built (R 38 kohm, C1 18 pF); the measured Kv at lock is 264 MHz/V at tt, not 200 (see the datasheet); the model's rows are not built yet |
| R12 | a bridge of 1.4 steps leaves no overlap margin | band_overlap row at every corner; bank_overlap on the drawn bank | least overlap 40.0 / 28.9 / 47.1 % (tt / ss_hot / ff_cold; CI, `blocks`): met at every corner; the bridge spans 1.65 steps at its worst band at tt and 1.38 at ss_hot (design target 1.6, not met at ss_hot); the drawn bank is not built yet |
| R13 | the transistor loop run outgrows 30 minutes | `loop` bench: seconds_per_us per corner, in the datasheet; loop starts from the tuning bench's lock values | 1537 / 1502 / 1492 s per us (tt / ss_hot / ff_cold, CI with 8 cores shared): 22 minutes a corner for 850 ns, under 30, so every corner's settling run is all transistors; the loop starts from the tuning bench's lock vd trimmed by the loop's own open-loop period |
| L1 | divider_count had only max = 0 | the locked row has min = max = 0 | the row comes with the logic: not built yet |
| L2 | static phase error over mismatch ran at tt only; signed figures could pass by sign | `pump` bench at all three corners over 10 samples; symmetric rows | signed figures; worst -18.7 ps (ss_hot, sample 5) over 30 samples (CI) |
| L3 | Kcm is zero by construction with nominal devices | `ref_spur_mismatch`: `blocks` over 10 mismatch samples at tt (pump, varactors, rppd) | Kcm is not zero even nominally (the varactors' bulk is the substrate: -3.5 MHz/V at tt); worst spur over 10 samples -90.7 dBc (CI) |
| L4 | the two-run fallback had no rows | lock_tr10_count, lock_tr10_sign at every corner; settle_on_transistors | the behavioural oscillator and dividers are built (`benches/behav/`); the ten-cycle run comes with the logic: not built yet |
| L5 | the drawn bank's overlap over the bridge's whole range | bank_overlap row on vd within +/-0.7 V | not built yet (layout) |
| S1 | the 7.5 GHz output was the bare tank: no buffer, the multiplexer's 40 fF a side detunes it | `obuf` (7.5 GHz CML buffer) between the tank and ck7g5_p/n; the tuning bench, the loop bench and the power include it with 40 fF a side | fixed: obuf swings 0.92 / 0.88 / 0.90 V pk-pk diff into 40 fF (tt / ss_hot / ff_cold, `benches/div_obuf.sp`) and loads the tank with 13.5 fF a side; every tuning and loop figure includes it |
| S2 | the monitor is silent whenever the loop is out of lock | logic bench case with a 5 % error that must flag | not built yet (logic); the rule stands in the datasheet's logic section and on signoff/pending (monitor_out_of_lock) |
| S3 | lock stays high on a loop slipping cycles at 0.3 % | logic bench case with a lasting 0.3 % error | not built yet (logic); the rule stands in the datasheet's logic section and on signoff/pending (lock_slip_detect) |
