# Loop model

`pllmodel` (model/loop/, `make -C model`) is the event-driven loop: the detector, pump,
filter, oscillator and dividers in C++, one file a block, around the Verilated logic
(rtl/pll_logic.sv). It gives the rows the specification takes from the model (bandwidth,
peaking, lock time from reset) and the phase-step response that the transistor loop is
compared with. Every figure on this page is from the model, on the sample parameters named
beside it; none is from a simulation of the circuits.

## Blocks and their equations

Named as in the datasheet: Icp (per line), R, C1, C2h (the half circuit), Kv, N.

| Block | File | State and equation |
|---|---|---|
| detector | `pfd.hpp` | tri-state: ref rising sets up, fb rising sets dn; when both are high at t_b both reset at t_b + t_ov, t_ov the measured up/dn overlap; an edge that finds its output high, or comes while the reset is pending, is lost; pfd_en low holds both reset |
| pump | `pump.hpp` | Iup = Icp (1 + m/2), Idn = Icp (1 − m/2), m the measured mismatch; i = up·Iup − dn·Idn into vtp and out of vtn; en low: no current |
| filter | `filter.hpp` | the half circuit, line v2 = vtp − vcmc (vd = 2 v2), C2h to ground, R to v1, C1 to ground; between events i is constant and the solution is exact: Q = C1 v1 + C2h v2 grows as i t, u = v2 − v1 = u∞ + (u0 − u∞) e^(−t/τ3) with τ3 = R C1 C2h/(C1 + C2h), u∞ = i R C1/(C1 + C2h), v1 = (Q − C2h u)/(C1 + C2h). Preset holds the line at vcmc; the compliance ends hold it at ±vdmax/2 while the pump pushes outwards with at least (V − v1)/R; a held line leaves C1 to charge as v1 = V + (v1,0 − V) e^(−t/(R C1)) |
| oscillator | `oscillator.hpp` | f(band, vd) from the corner's tuning table, linear between rows (the rows at the table's most common vcm), held at the end rows beyond them, never extrapolated; the phase is ∫ f dt over the filter's closed-form v2(t), cut where vd crosses a row or v2 turns, so that on each piece ∫ f dt = (f_j − k_j vd_j) Δt + 2 k_j ∫ v2 dt exactly |
| dividers | `divider.hpp` | fb rises when the VCO's cycles since the last fb edge reach N (30); fb_mon = fb/4 (toggles on every second fb edge); clk_logic = ref/2, toggling on ref's falling edge; all held by rst_n (the chip's rstb) |
| logic | `logic_port.hpp` | the Verilated pll_logic, clocked by the model's clk_logic and fb_mon edges; its en, pfd_en, preset and band act on the blocks at once |
| loop | `pllmodel.hpp` | the block diagram: events are ref's edges, the detector's reset, fb's edges (the time the cycles reach the divider's count, found on the closed form), a line reaching a compliance end, and the bench's actions; no time step |

The model leaves out, and says so in `pllmodel.hpp`: the bias's and oscillator's start-up
after en (the logic's bias-settle count covers it), the delays of the dividers and of the
reference buffer (the transistor loop's input-path skew, −12 ps at tt, is not in the
model's static phase error), the pump current's dependence on the line voltage (m is taken
at one vd), the preset switches' resistance, and the first fb edge after reset being a
partial count (the model's is a whole count of N).

## Parameters and where they come from

One `name = value` a line in SI units (`#` comments), every name once, no other name;
and the corner's tuning table (`band vd vcm f_hz`, as `benches/tuning.sh` writes it).

| Name | Meaning | Source at the corner |
|---|---|---|
| fref_hz, n | reference, division ratio | 250e6, 30 |
| icp_a | Icp a line | pump and bias benches (icp_ua) |
| updn_mismatch | (Iup − Idn)/mean at the lock vd | pump bench (updn_mismatch_pct) |
| overlap_s | up/dn overlap at balance, the detector's reset delay | pump bench (overlap_ps) |
| r_ohm, c1_f | filter R and C1 a line | the filter deck's simulation of cells/lf.spice (r_kohm, c1_pf) |
| c2h_f | half-circuit C2h: 2 × floating C2 + C to vss + bridge + wire | the filter deck (c2h_pf) |
| vdmax_v | the pump's control range, vd within ±vdmax | 0.7 |
| tuning table | f(band, vd) | the oscillator bench (benches/tuning.sh) |

Two benches run the model at each corner on the same parameters:

- the **blocks** bench (`benches/blocks.sh`, steps 3 and 4) makes the tuning table afresh,
  then runs `benches/pump_params.sh` at its lock point and trim code and `pllmodel
  response`, `trim` and `lock` on them: the locked rows bandwidth, peaking and lock_time,
  and the own row bandwidth_window; about 17 minutes a corner, most of it the oscillator;
- the **model** bench (`benches/model.sh`) takes the corner's kept table
  (`benches/osc/CORNER.tsv`, which the blocks bench's rows osc_table_rows and osc_table_df
  hold equal to its fresh one in the same run), its lock point (`pllmeasure lock`) and trim
  code (`pllmodel trim-code`, the pump bench's own step: `lock_point` in
  `benches/command_env.sh`), runs the same `pump_params.sh` there and the same three
  commands (`benches/model_figures.sh`, which the blocks bench's step 4 runs too): the own rows model_bandwidth, model_bandwidth_window, model_peaking and
  model_lock_time, with the locked rows' limits. About 41 s a corner on one core (tt, by
  `signoff sim signoff/pll.toml model --corner tt`, at a522eb5: 3.072652 MHz, 3.429877 MHz,
  0.8751983 dB, 18.586 us, the blocks bench's figures at tt in CI at d21d5aa).

The same decks on the same table give the same numbers, so the two benches print the same
figures in one run; a fault in the pump or the filter is judged on the model bench (the
fault filter_r_half: its row model_peaking), which CI reruns in about a minute a corner in
place of the blocks bench's quarter hour.

## Commands

    pllmodel response PARAMS TUNING [--bw-min 2.1e6] [--bw-max 3.9e6]
    pllmodel lock     PARAMS TUNING [--reset 20e-9] [--tmax 200e-6]
    pllmodel step     PARAMS TUNING --step S [--lead] [--band B] [--vd0 V] [--preset-offset DV] [--tstop 850e-9]
                      [--last 50] --dump FILE
    pllmodel fast-start PARAMS TUNING --step S [--band B] [--vd0 V]
    pllmodel agreement LOOP_DUMP MODEL_DUMP
    pllmodel jitter   PARAMS TUNING --source KIND:FILE [--source ...] [--f1 1e4] [--f2 1e8]
                      [--trim K] [--pump-duty D] [--dump FILE]

Each prints `name = number`; on any error (a missing or garbled file or parameter, a table
that no band reaches, no lock) it prints one message on stderr, no figure, and exits 2.

- **response**: H(s) = G(s)/(1 + G(s)/N), G(s) = 2 Icp Z(s) Kv/s,
  Z(s) = (1 + s R C1)/(s (C1 + C2h)(1 + s R C1 C2h/(C1 + C2h))) (`loop_response.hpp`),
  at three points of the lock band: the lock point (the band reaching N fref with the
  smallest |vd| within ±vdmax, at that vd) and the ends of the half-band window the band
  search can leave. The search keeps the band whose frequency at vd = 0 (lines preset) is
  nearest N fref, so the lock point can lie anywhere the lock band runs within half a step
  of its own f_b(0): the window's ends are the vd nearest 0 at which the band runs at
  f_b(0) − step_dn/2 and f_b(0) + step_up/2 (step_dn = f_b(0) − f_b+1(0),
  step_up = f_b−1(0) − f_b(0), the other where a neighbour is missing; where the curve
  doesn't get there within reach, the end of reach). Kv at each is the table's slope
  there. `bw_mhz` is the bandwidth of the point with the least margin to the 2.1–3.9 MHz
  window (negative outside it), `peaking_db` the largest peaking; all three are printed (`bw_lock_mhz`, `bw_lo_mhz`, `bw_hi_mhz`,
  `peaking_*_db`, `kv_*_mhz_per_v`, `vd_*_v`) with `bw_worst_point` and
  `peaking_worst_point` (−1 lo, 0 lock, +1 hi).
- **lock**: rst_n low until `--reset`, then the logic's sequencer (bias settle, preset,
  band search, release) until its lock pin rises: `lock_time_us` from the end of reset,
  with the band and vd there. cal_fail, or no lock within `--tmax`, is an error.
- **step**: from preset values, as the transistor loop's bench starts: the logic's pins
  held (en, the band, no preset), the lines and C1 at vd0/2 (default: the vd at which the
  band's table gives N fref), the detector released 1 ns before the reference's first
  edge. `--step` is the first phase error fb − ref as the detector sees it: the feedback
  edge is placed by secant steps so that the first pair reads it (an up pulse speeds the
  VCO before its fb edge arrives, so the placement leads by a little more); with `--lead`
  it is the placement itself. Every reference edge is paired with the nearest fb edge as
  `pllmeasure phase` pairs them, and the sequence is written to `--dump` in that command's
  format (`t_ref_s e_ps`); `phase_step_ps`, `lock_error_ps`, `final_error_ps` are its
  figures over the last `--last` pairs. `--preset-offset DV` presets the lines and C1 together DV (a half
  circuit's, the sign of vtp's) off vd0/2, so the VCO starts 2 Kv DV off N fref.
- **fast-start**: the DV that starts a step S on the loop's fast modes alone
  (`fast_start.hpp`). The loop linearised about lock, state (e, v1, v2) with
  de/dt = −2 Kv v2/f0, C1 dv1/dt = (v2 − v1)/R, C2h dv2/dt = Icp fref e − (v2 − v1)/R,
  has det(sI − A) = s³ + (w1 + w2) s² + g q s + g q w1 (g = 2 Kv/f0, q = Icp fref/C2h,
  w1 = 1/(R C1), w2 = 1/(R C2h)); in the overdamped loop one pole is real and slow, near
  the zero. With l = (1, a, b) its left eigenvector, b = p C2h/(Icp fref) and
  a = b/(R C2h (w1 + p)), the start (S, DV, DV) has no slow share when
  DV = −S/(a + b). Prints `preset_offset_v`, `slow_pole_tau_us`, `kv_mhz_per_v` (the
  table's slope at the start point), `f_offset_mhz` (2 Kv DV). Test: a 270 ps step at the
  CI loop's tt parameters, against an eigen-decomposition made outside the model
  (pole −1.6445e6 1/s, DV −6.7704 mV); from that start the model settles to its static
  error within 0.3 ps at 1 us, where the plain start is 8-9 ps off.
- **jitter**: the random jitter and phase noise ESTIMATE at the lock point of `response`:
  each source's density (oscillator, reference, divider, pump, filter at vd) shaped to the
  output phase through G(s) above and integrated in log f (`noise.hpp`; page "Jitter
  estimate"). Its figures are named `jitter_estimate_*` and `phase_noise_estimate_*`.
- **agreement**: d_k = e_model,k − e_loop,k for every reference edge k of the transistor
  loop's sequence (the first file); `model_error_pct` = 100 d_w/|e_loop,0| with w the edge
  of the largest |d_k|, its sign kept. The model's sequence must hold at least as many
  edges, and both must have evenly spaced edges at the same period (within 1 %).

The bench's API (`pllmodel.hpp`'s header) drives the same model from a program: reset,
register writes and reads through the logic's port, stopping the reference or the feedback
at a time and resuming them, a scaled or replaced tuning table, a VCO held at a frequency or
at a lasting error from N fref (0.3 % slips a cycle every 1.3 us), new parameters, the
logic's pins overridden, runs to a time or a condition, and the pins and state.

## Figures on the sample parameters

Sample: `tests/cases/model_tt.params` (Icp 22.4 uA, m −1.67 %, overlap 157.4 ps, R 38 kohm,
C1 18 pF, C2h 0.75 pF with the bridge's estimated 0.15 pF) and
`tests/cases/model_tt_tuning.tsv` (generated by `model_tt_tuning.sh` beside it: band 3 a tt
run of the oscillator bench, the other bands scaled to the datasheet's tt range). Model,
`build/bin/pllmodel response` and `step --step 246e-12`:

| | lo end | lock point | hi end |
|---|---|---|---|
| vd, V | −0.463 | −0.156 | +0.225 |
| Kv, MHz/V | 240 | 266 | 242 |
| bandwidth, MHz | 3.07 | **3.41** (worst: least margin) | 3.10 |
| peaking, dB | **0.83** (worst) | 0.78 | 0.82 |

Phase step of 246 ps (the tt transistor loop's first error in CI) from the lock point:
the error falls through zero at 0.15 us, undershoots to −23.8 ps at 0.23 us, and is
−6.4 ps at 0.79 us on the slow pole near the zero (largest |e| over the last 50 pairs to
850 ns: 8.7 ps); it settles at +2.65 ps, t_ov (Idn − Iup)/Iup of the sample, within 0.1 ps
by 5 us (`step --tstop 12e-6`).

The lock time is not given here: this tree's rtl/ holds no logic yet, and with a stand-in
logic that neither searches nor locks the lock command fails, as it must.

The fault `tests/faults/filter_r_half.patch` (the filter resistor at half its length)
reaches the model through the filter deck's R. On the model bench at tt (`signoff sim
signoff/pll.toml model --corner tt` on a copy with the patch applied, at a522eb5):
model_peaking 2.219946 dB, model_bandwidth 1.557853 MHz, model_bandwidth_window
1.545798 MHz, all three missed; the lock time 18.586 us is unchanged. By hand, the sample with R = 19 kohm
(`tests/cases/model_tt_r_half.params`, model, `pllmodel response`): 2.14 dB and 1.60 MHz
(both at the lo end), past the 1.5 dB peaking row; the step response with it differs from
the sample's by 26.9 % of the step (`pllmodel agreement`, both model runs).

## Tests

`make cpp-test` runs `pllmodel_tests` (model/tests/loop/) after `model_tests`:

- filter: a current step into R, C1, C2h from rest against the Laplace inverse written out
  apart, v2 = I t/C + I R (C1/C)² (1 − e^(−t/τ3)) and v1 = I t/C − I τ3/C (1 − e^(−t/τ3)),
  at 1 ns to 1 us within 1e-9 (a swapped C1/C2h or a doubled R moves v2 by over 10 %);
  intervals that compose; the shared charge with no current; preset; the compliance ends
  (the crossing time, the hold, the release); the wave's integral against a trapezoid sum;
- oscillator: the curve linear between rows and held beyond them; the phase over a wave
  that crosses rows, and one that turns, against a fine trapezoid sum (1e-9); the time to a
  count; a common-mode row left out; bad tables;
- response: the datasheet's tt hand-table loop (Kv 264 MHz/V, 0.6 pF) typed in: 3.34 MHz
  and 0.73 dB; half R: 1.71 MHz and 1.95 dB; the window's ends on curves whose Kv differs
  below and above the lock point, in both orders; the worst pick with unequal values in
  both orders, inside and outside the window; a table no band reaches, a lone band, a
  falling curve, an empty window, an unknown option;
- pull-in with known answers: a first-order loop (C1 = 1 F, C2h = 1e-20 F, so a pulse of
  width e runs the VCO faster by df = 2 Icp R Kv while it lasts): a step decays as
  e_k = L r^(k+1), r = f0/(f0 + df), edge by edge within 1 fs, first under 10 ps at edge 368;
  a VCO 4 MHz slow or fast settles at ±(N − f0 T)/df = ±200 ps; a negative step; the step
  given as the first error;
- static phase error: 4 % mismatch over a 200 ps overlap settles at t_ov (Idn − Iup)/Iup;
- noise (the jitter estimate): a flat −100 dBc/Hz through no loop, 3.0009 ps over 10 kHz
  to 100 MHz within 5 fs (one-sided against two-sided, rad against cycles, L against S_φ
  all fail it); a 1/f² power law's integral within 1e-4; a 1/f² oscillator below its open
  loop by |T|² at 10 kHz and equal to it at 100 MHz within 1 %; reference and divider
  ×N² in band; the pump's in-band figure (2π/(2 Icp))² N² S by hand and its 1/Icp² in
  both orders; the pump against the same noise given at vd through Z within 0.5 %;
  sources adding in power in both orders; the command's duty, trim and dump; f1 ≥ f2, a
  band a density does not cover, no source, an empty, negative, falling, missing,
  headless, garbled, short or one-row density, an unknown or repeated kind must fail;
- agreement: known gaps in both orders and signs, arguments swapped, a negative step; a
  missing, garbled, short, stepless, single-edge, mistimed or gapped sequence must fail;
- parameters: every name missing in turn, unknown, twice, a unit, a word, no value, no `=`,
  two on a line, negative, zero, fractional N, an overlap past half a period, a missing
  file or table, and swapped files must fail the commands with no figure;
- the bench's API: clk_logic = ref/2 from reset, fb every N cycles, fb_mon = fb/4; register
  read and write through the logic's port, the manual band reaching the pins; a stopped
  reference (no edge for a register access), a stopped feedback, a scaled table, a held
  frequency; the step command's dump read back;
- lock: a table 20 % high (no code in reach) must end the lock command in an error.

They were run with a stand-in logic (no search, no lock) and with the logic's RTL while it
was being written; the cases that touch the logic are written to hold for both.
