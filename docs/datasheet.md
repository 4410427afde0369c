# Yamber-Tx datasheet

7.5 GHz integer-N charge-pump PLL, IHP SG13G2, 1.2 V +/- 5 %, -40 to 125 C; fref 250 MHz,
N = 30. The view of every figure is the **schematic**: transistors on the kit's models,
kit resistors and capacitors, estimated wire loads; nothing is drawn or extracted yet.
Random jitter and phase noise are not estimated yet (the loop model that carries the
estimate is not built): no jitter figure is given.

Runs: **CI** is `signoff run signoff/pll.toml` as `make test` runs it (benches `blocks`,
`pump`, `loop` at tt, ss_hot and ff_cold, with 10 fixed-seed mismatch samples where the
rows ask); **block benches** are `benches/run_deck DECK -c CORNER` runs named on the block
pages; **hand calculation** is `build/bin/loopcalc` on the values named.

## Figures against the specification

Worst over the corners (tt, ss_hot, ff_cold) unless the row names one corner; every
figure from CI at commit d78d89a (`make test` on a clean clone, `SIGNOFF OPEN`), schematic.

| Figure | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| lowest frequency reached, GHz | <= 7.35 | 6.935 | ff_cold | `blocks` (tuning.sh, pllmeasure tuning) | met |
| highest frequency reached, GHz | >= 7.65 | 8.212 | ss_hot | `blocks` | met |
| least adjacent-band overlap, % | >= 20 | 28.9 | ss_hot | `blocks` | met |
| reference spur, dBc | <= -45 (stretch -50) | -91.6 | ff_cold | `blocks` (pump.sp balance, spur.sp, pllmeasure spur) | met |
| reference spur over 10 mismatch samples, dBc | <= -45 | -90.7 | tt, seed 1 | `blocks`, seeds 1-10 | met |
| static phase error, nominal devices, ps | -30..30 | -3.4 | ss_hot | `pump` | met |
| static phase error over 10 mismatch samples, ps | -30..30 | -18.7 | ss_hot, seed 5 | `pump`, seeds 1-10 a corner | met |
| transistor loop at tt: largest phase error over the last 50 cycles, ps | -30..30 | 18.3 | tt | `loop` | met |
| settling run, every corner (all transistors), ps | -30..30 | 18.3 | tt | `loop` | met |
| phase step the settling run starts from, ps | >= 200 | 219 | ss_hot | `loop` | met |
| settling run all transistors (stretch) | 1 | 1 | every corner | `loop` | met |
| supply power of the transistor loop at lock, mW | <= 36 | 13.0 | tt | `loop` | met |
| closed-loop bandwidth, MHz | 2.1..3.9 | 2.30 to 3.48 | hand calculation | `loopcalc` (below) | pending: the model |
| closed-loop peaking, dB | 0..1.5 | 0.82 | hand calculation | `loopcalc` | pending: the model |
| lock time from reset, us | 0..40 | - | - | - | pending: the model and logic |
| integrated jitter, ps rms (estimate) | 0..1.5 (stretch 1.2) | - | - | - | pending: not estimated yet |
| model agreement, divider count, ten-cycle rows | | - | - | - | pending: the logic and model |
| logic bench, reset test, flow rows, logic power | | - | - | - | pending: the logic |


## Loop

The whole loop is `cells/pll_top.spice`: every analog block as transistors, the logic's
pins driven by the bench as the logic holds them during a settling run (enabled, dividers
out of reset, detector released, pump not preset, band fixed). The `loop` bench (`benches/loop.sh`):

1. finds the band nearest 7.5 GHz and its tuning over vd = +/-0.7 V with
   `benches/tuning.sh ... lock` (the oscillator bench, whose tank carries the loop's loads:
   the real /2 and obuf, the multiplexer's 40 fF a side, the same wire), then the vd at
   which that band gives 7.5 GHz (`pllmeasure lock`);
2. runs the whole loop open for 18 ns (detector held reset by pfd_en, reference low): the
   feedback period at that vd trims it by one secant step; a second such run gives the
   divider's second edge (the first after a whole count; reset to the first edge is a
   partial count), which the reference's first edge leads by 350 ps; the detector is
   released 1 ns before that edge;
3. runs the loop for 850 ns from those preset values (`benches/loop.sp`, trap, 2.4 ps
   steps), and measures with `pllmeasure phase` (fb - ref at the detector's inputs, one
   value a reference edge) and `pllmeasure power` (the supply over the last 200 ns).

Figures of the `loop` bench in CI at commit d78d89a (schematic):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band; vd from the tuning bench, V | 3; -0.1556 | 3; +0.3792 | 4; +0.1275 |
| the loop's open-loop frequency error at that vd, MHz | +8.50 | +4.27 | +10.14 |
| vd after the secant step, V; error left, MHz | -0.1876; -0.09 | +0.3562; +0.12 | +0.0904; +0.35 |
| phase step at the first reference edge, ps | 245.9 | 218.5 | 263.2 |
| largest abs(fb - ref) over the last 50 reference cycles, ps | 18.3 | 10.2 | 9.0 |
| mean fb - ref over the last 50 cycles (static phase error in the loop), ps | -18.0 | -10.0 | -9.0 |
| supply power at lock (last 200 ns), mW | 13.03 | 12.59 | 14.10 |
| simulation time, s per us of loop (8 cores shared by the CI run) | 1537 | 1502 | 1492 |

The transistor runs take about 22 minutes a corner for 850 ns: under the specification's
30 minutes in this CI run, so no corner uses the behavioural fallback
(settle_on_transistors = 1 at every corner). The three run side by side; the whole CI run
took 33 minutes on 8 cores, and a 2-core machine would take several times as long.

The static phase error in the loop (-18 ps at tt) is larger than the pump bench's (-2.7 ps):
the loop locks at vd = -0.19 V, where the pump's up and down currents differ (the pump
bench balances at vd = 0; see the pump's open items), and the real reference buffer and
feedback divider drive the detector.

The loop is overdamped (zeta about 1.5): a phase step settles in about 0.2 us, but a
frequency error of the preset decays on the slow pole near the zero (about 0.7 us), which
is why the preset's frequency is trimmed to well under 0.1 %: the tuning bench's lock vd
alone left the whole loop 4-10 MHz off (0.06-0.14 %; table above).

![lock transient](plots/lock_transient.png)

The behavioural settling run (the specification's fallback where a corner's transistor
run would pass 30 minutes) closes the same transistor bias, refbuf, pfd, cp and lf on the
behavioural oscillator and dividers of `benches/behav/`, fitted to the tuning and chain
benches at the corner (`benches/loop_behav.sh`, page `pages/behavioural.md`; about 10
minutes for 0.8 us). It is not in CI, since every corner's transistor run stayed under 30
minutes; its last runs were made with the pump at 26 uA, before the detector's release pin.

## Loop filter and the hand-calculated response

Per line: R = 38 kohm (rppd 1 um x 146.9 um), C1 = 18 pF (cap_cmim 109.5 um square) to
vss, 0.2 pF to vss, and C2 = 0.2 pF floating between the lines; the half circuit has
C2h = 2 x 0.2 + 0.2 = 0.6 pF = C1/30. Icp = 22.4 uA a line ((VDD/2)/R_ref, R_ref 26.9 kohm
rppd). The differential pump drives both lines, so vd = 2 Icp Z_half:

    Z(s) = (1 + s R C1) / (s (C1 + C2h) (1 + s R C1 C2h / (C1 + C2h)))
    G(s) = 2 Icp Z(s) Kv / s,    H(s) = G(s) / (1 + G(s)/N)

**Hand calculation** (`build/bin/loopcalc`), with Kv at the lock point from the tuning
bench and R, C1 and Icp moved as the kit's rppd and cmim corners move them (R x1.12 at
ss_hot, x0.89 at ff_cold with 170 ppm/K; cmim x1.1 / x0.9; Icp R within 2 % of tt):

| corner | Icp (uA) | R (kohm) | C1 (pF) | Kv (MHz/V) | bandwidth (MHz) | peaking (dB) | zero / third pole (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 22.4 | 38.0 | 18.0 | 264 | 3.34 | 0.73 | 0.23 / 7.2 |
| ss_hot | 19.8 | 42.5 | 19.8 | 186 | 2.30 | 0.81 | 0.19 / 5.9 |
| ff_cold | 25.7 | 33.8 | 16.2 | 273 | 3.48 | 0.82 | 0.29 / 9.0 |
| plan (Kv 200, Icp 26) | 26.0 | 38.0 | 18.0 | 200 | 2.91 | 0.79 | 0.23 / 7.2 |

These are hand calculations, not rows: the bandwidth and peaking rows come from the loop
model, which is not built yet.

## Blocks

Each block's page gives its schematic in words, its sizes and the equations that set them,
its benches and figures with their runs:

- [Oscillator: vco_core, bank, coil, vco](pages/oscillator.md) (tuning plot, bridge C-V)
- [Bias, detector, pump and filter](pages/pump.md)
- [Reference buffer, output buffer, dividers, CML-to-CMOS](pages/dividers.md)
- [Behavioural oscillator and dividers, behavioural loop](pages/behavioural.md)
- [Measurement code](pages/measure.md)

The block pages' figures were taken by the block benches while the blocks were designed;
the pump page's and the bias page's with Icp = 26 uA (R_ref 23.08 kohm), before Icp was set
to 22.4 uA for the measured Kv. The CI figures above are the present circuit's.

![tuning](plots/osc_tuning.png)

## Power at tt

From the block benches at tt (their pages; the pump and bias with Icp = 26 uA), and the
whole loop in CI:

| Block | mW | Run |
|---|---|---|
| oscillator core (tail and its reference) | 4.65 | `osc_gm.sp` |
| obuf (into 40 fF a side) | 2.63 | `div_obuf.sp` |
| CML /2 | 2.61 | `div_chain.sp` |
| cml2cmos | 1.65 | `div_chain.sp` |
| TSPC /15, /4 | 0.31, 0.01 | `div_chain.sp` |
| bias (its own branches) | 0.31 | `pump_bias.sp` |
| pump, detector | 0.06, 0.05 | `pump.sp` (CI) |
| sum of the blocks | 12.3 | |
| **whole transistor loop at lock** | **13.0** | CI `loop` (limit 36; the logic's power is not built yet) |

## Logic (not built yet)

The logic (SystemVerilog, clk_logic 125 MHz and fb_mon 62.5 MHz) is planned as the
architecture gives it: start-up sequencer with a lock time-out, binary band search with a
neighbour check, lock and loss-of-lock detection, watchdogs, registers, and the monitor
(fb_mon counted on both edges over 4,096 reference cycles, every count of fb_mon made by
counters clocked by fb_mon and handed over by Gray code or handshake). Two rules are added
to the plan by the second review of it, and stand on `signoff/pending` until built:

- **The monitor reports and flags every complete window outside the search and settling
  states**, after cal_fail and after a loss of lock too; it restarts at lock as planned. A
  logic-bench case with a 5 % frequency error (the search fails, cal_fail is set) must
  read about 7.125 GHz and flag.
- **While locked, the lock detector keeps a running difference of fb_mon cycles against
  half the clk_logic cycles, never restarted per window, and clears lock when it moves by
  two counts.** A logic-bench case with a lasting 0.3 % error (the control line at the end
  of its range, a cycle slipped about every 1.3 us) must clear lock and restart the search.

## Faults

`tests/faults/cp_up_mirror.patch` draws the pump's up-current source into vtp at 1.4 x its
twin, a slip of a mirror ratio; signoff plants it in a copy and the row
static_phase_error_corners must fail (CI: caught; by hand at tt the pump bench reads
-37.6 ps against the +/-30 ps limit). The other three planned faults come with their parts.

## What was run and what wasn't

Run: every block bench named on the block pages at tt, ss_hot and ff_cold (nominal
devices; the pump bench and the spur over 10 fixed-seed mismatch samples in CI); the
behavioural loop at each corner; the transistor loop at each corner in CI.

Not run or not built: the loop model (bandwidth, peaking, lock time, jitter rows); any
.noise, impulse-sensitivity or phase-noise run (no jitter or phase-noise figure is given);
the logic and its bench, the reset test and the flow; the drawn bank, its extraction and
its configuration; the model-agreement, divider-count and ten-cycle rows; three of the
four faults (the filter resistor at half, the band search stepping the wrong way, a bank
unit without its via). Open in the circuits: the pump's compliance (+/-0.26 V a line
against +/-0.35 V) and its up/down mismatch at vd = +/-0.7 V (17 %); cml2cmos does not
toggle at ss_hot with a 9.4 GHz tank (the +25 % margin; it does at 7.5 GHz); the bridge
spans 1.38 band steps at its worst band at ss_hot (design target 1.6; the overlap row holds
at 28.9 %). See `failures.md`.
