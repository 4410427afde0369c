# Bias, detector, pump and filter

Schematic view throughout (transistors, kit models, estimated wire loads; no block here is
drawn). Every figure is from the present circuit, Icp 24.2 uA a line (R_ref 24.76 kohm) and
div15 driving fb through three tapered inverters, unless its line names an earlier design.
The runs, named beside each figure:

- **blocks**: `signoff sim signoff/pll.toml blocks --corner tt,ss_hot,ff_cold --samples 0`
  (`benches/blocks.sh` under signoff's headers): the tuning, then
  `benches/pump_params.sh` at the lock point (pump_cp.sp, lf_params.sp, pump.sp at the lock vd), then the spur.
- **pump tt**: `SIGNOFF_CORNER=tt bash benches/pump.sh` by hand (run_deck's header), the
  pump bench at -0.7 V, the lock vd and +0.7 V; **pump tt, single fb inverter**: the same
  run with Icp 24.2 uA and div15's earlier single 4u/2u output inverter.
- **pump ss_hot**: `signoff sim signoff/pll.toml pump --corner ss_hot --samples 10`:
  nominal devices and ten fixed-seed mismatch samples (adding the fb stages changed the
  random draw, so its sample numbers do not match an earlier design's).
- **pump ff_cold**: `benches/run_deck benches/pump.sp -c ff_cold -p vd0=-0.7 -p band=4`
  and the same at `vd0=0.7`, single decks; ff_cold's lock point is blocks' pump.sp run.
- **pump_bias**: `benches/run_deck benches/pump_bias.sp -c CORNER`.
  pump ff_cold, pump_bias and fb edge use run_deck's headers, one ngspice thread each.
- **fb edge**: the pump bench's circuit at tt (vd0 -0.067 V, band 3) with only the first
  run of its search (dt 0, 12 ns) and 10-90 % measures on ref and fb at pfd's inputs; a
  copy outside the repository, not a committed bench. The same copy with the single 4u/2u
  inverter gives the earlier edge.

Of the runs named here, only pump ss_hot runs the rows `static_phase_error` and
`static_phase_error_corners` on this design; tt's and ff_cold's nominal figures below are
from the by-hand runs and from blocks, and none of these runs takes mismatch samples at tt
or ff_cold.

## bias (`cells/bias.spice`)
- Beta multiplier, 25 uA a branch, L = 2 um throughout: MN1 4u/2u diode, MN2 = 4 units
  with Rs (rppd w = 2 um, rs_l = 39.2 um, 5.10 kohm), PMOS mirror units 16u/2u.
  I = 2/(un Cox (W/L) Rs^2) (1 - 1/sqrt(K))^2, K = 4. Its current rises with the supply
  (41 %/V at tt), so only ibn_ob and half of ibn_buf take it. Start-up: a weak PMOS pull-up
  (gated by enb) lifts s, MST injects into vnb and MSK pulls vpb down until MS1 pulls s low.
- Iv, a threshold over rppd: the Vgs of an NMOS of the varactors' length (MV1, 5u/0.25u)
  across Rv (rppd w = 2 um, rv_l = 158.5 um), held by a folded loop (MV1's current mirrored
  into pv against a copy of Iv; cascode MVK on MV1). Its copies: ibn_vco (164u/2u) and
  ibn_cml (96u/2u), half of ibn_buf. The bridge taps vbp, vbn = vcmc +/- (Iv + vcmc/Rx) Rt
  are described with the oscillator.
- Pump current: a 5-transistor OTA forces vcmc on node r; R_ref = 24.76 kohm (rppd
  w = 1 um, l = 95.6 um, as the filter's R) carries (VDD/2)/R_ref = 24.2 uA at tt through
  PMOS MR (16u/2u); copies give ibn_cp (sourced) and, through an NMOS mirror (8u/2u),
  ibp_cp (sunk). Icp*R = (VDD/2)*R/R_ref times the mirror ratios. 2 pF on og sets the OTA
  loop's dominant pole. 24.2 uA is the loop model's choice over the lock points and the
  ends of the half-band window (Design failures, "Bandwidth at the slow end of the lock
  window").
- vcmc: two equal rppd (w = 2 um, 4.0 kohm each, 150 uA) switched by en, 2 pF.
- en low: the multiplier, Iv, the amplifiers, all mirrors and the string are off.

| figure (pump_bias, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ibn_vco, uA | 216.3 | 184.2 | 236.9 |
| ibn_cml, uA | 126.5 | 107.7 | 138.6 |
| ibn_buf, uA | 107.3 | 111.3 | 108.4 |
| ibn_ob, uA | 99.6 | 123.8 | 91.0 |
| ibn_cp, uA ((VDD/2)/R_ref at tt: 24.2 by hand) | 24.36 | 20.60 | 28.77 |
| ibp_cp, uA | 25.47 | 21.12 | 30.99 |
| bias power (outputs excluded), mW | 0.514 | 0.454 | 0.596 |
| vcmc/VDD | 0.5001 | 0.5002 | 0.5006 |
| taps' distance from vcmc (vbp, vbn), mV | 383.8, 380.2 | 367.3, 363.1 | 383.2, 376.5 |
| its slope against the supply (vbp, vbn), mV/V | +104, +84 | +103, +86 | +106, +81 |
| vcmc DC output resistance, kohm (+-20 uA) | 1.99 | 2.23 | 1.77 |
| start-up from en rising to 90 % of ibn_vco, ns | 44.7 | 80.2 | 28.8 |
| restart after en low 0.5 us, ns | 46.0 | 80.3 | 30.1 |
| all outputs settled after en rises (taps 1 %, currents 5 %), ns | 277 | 349 | 225 |
| supply current 0.4-0.5 us after en falls, uA | 0.48 | 0.75 | 0.40 |

vcmc sources or sinks +-5 uA for a 10 mV shift (2 kohm); the pump loads it with gates only
(CMFB) and the preset switches' common-mode charge (2 pF holds it, 4 ns).

## pfd (`cells/pfd.spice`)
Two true-single-phase resettable latches (D high): a = high while ref low and rst low;
ref rising discharges n through ref/a NMOS stack; rst low->high pulls a down, a pulls n up.
rst = OAI21 ((nu or nd) and en), no extra delay; its PMOS stack is two half-width stacks
in opposite order (nu over nd, nd over nu), so the reset's delay does not depend on which
latch fires last. Inputs: two inverters each (PMOS/NMOS 1.5u/1u, switching at 0.50 VDD at
every corner), so each latch sees the same edge whatever drives its pin. Outputs:
up = inv(tg(nu)), upb = inv(inv(nu)), same for dn. en low holds rst high.

| figure (blocks: pump.sp at the lock vd, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| up/dn overlap at balance, ps | 156.1 | 209.5 | 112.4 |
| detector power, mW | 0.062 | 0.055 | 0.071 |

The input buffers make each latch see the same edge whatever drives its pin: the latches
fire high on their input, so a slow input edge moves the balance. With div15's earlier
single 4u/2u output inverter, fb's edge was 90 ps (10-90 %) against ref's 48 ps (refbuf's
inv_8); fed directly, the latches put the balance 16 ps from the inputs' VDD/2 crossings,
with the buffers 11 ps (pump bench, tt, vd = 0, at that time's pump current).

div15 now drives fb through three inverters tapered by about 2.5 (1.6u/0.8u, 4u/2u,
8u/4u), the pump and spur decks' copies with it. Into pll_top's 30 fF of fb wire, the
detector's input and div4_fb (fb edge, tt, schematic):

| edge at pfd's input, 10-90 %, ps | rise | fall |
|---|---|---|
| ref (refbuf) | 48.2 | 46.6 |
| fb, three tapered inverters | 48.5 | 43.4 |
| fb, the single 4u/2u inverter | 90.1 | 71.6 |

The fb path is two stage delays longer (input skew at dt = 0: 140.7 ps against 98.2 ps);
the loop settles where the detector's inputs balance, so only the edge's rate counts. The
balance moved by +10.9 ps at each point at tt: static phase error -9.8 / -12.3 / -13.3 ps
at -0.7 V / the lock vd / +0.7 V with the single inverter (pump tt, single fb inverter),
+1.1 / -1.4 / -2.3 ps with the three (pump tt), both at Icp 24.2 uA.

## cp (`cells/cp.spice`)
Differential steered-current pump; a line X is vtp (A) or vtn (B).
- **Trim**: the NMOS mirror MND/MNC is cut into 0.5u/8u units with two switched legs, so
  Icp = ibn_cp (8 + code)/9 for the 2-bit code trim1:trim0 from the sequencer; code 1 is the
  pump described here (page "Pump-current trim").
- **Sources** MPA, MPB: PMOS 80u/1u (ng 16), copies of diode MPD, always on. Icp is
  ibn_cp (the bias's (VDD/2)/R_ref) through NMOS mirror MND/MNC 4u/8u (strong inversion,
  long: < 2 % between the diode at Vgs 0.6-0.84 V and the copy at VDD - 0.4 V) and MPD:
  Icp = ibn_cp x (MNC/MND) x (MPA/MPD) = ibn_cp. Vsg 0.38-0.41 V; with its line at
  vcmc + 0.35 V (Vsd ~0.2 V) a source loses 3.5-4.3 % (statics below).
- **Sinks** MNA, MNB: NMOS 10u/0.5u, gate set by the line's amplifier (below): In = Ip at
  the line's voltage. Small, so that their node's capacitance is small (see the switches).
- **Steering**: each device's node (pX, nX) goes to the line or to the line's dump node dX
  through a pair of switches (PMOS 2u/0.13u for a source, NMOS 1u/0.13u for a sink): UP
  steers MPA into vtp and MNB out of vtn, DN steers MPB into vtn and MNA out of vtp. One
  inverter a switch gate inside the pump, skewed so that a pair's gates cross inside both
  switches' conduction (NMOS pairs: fast rise, slow fall, crossing near 0.85 VDD; PMOS
  pairs: fast fall, slow rise, near 0.15 VDD): the current moves at the crossing at every
  line voltage, and never stops.
- **Dump nodes and amplifiers**: dX carries 1 pF to vss and 1 pF from gX (Miller). With
  both devices of a line on dX, dX stays put only when In = Ip; amplifier X holds dX at
  line X by setting gX, so In = Ip at the line's voltage and UP = Ip_A + In_B equals
  DN = Ip_B + In_A. The amplifier: complementary pairs 8u/1u (NMOS from a line at ~0.4 V,
  PMOS to ~0.7 V; the lines span 0.22-0.98 V over the corners), 2.8 uA tails (set at
  Icp 22.4 uA; the amplifiers' and the CMFB's currents are copies of ibp_cp and scale with
  Icp), currents summed in two PMOS diodes, push-pull output. dX follows X within
  2.5 / 3.8 / 1.6 mV over +-0.35 V and 3.7 / 6.0 / 2.7 mV over +-0.45 V (tt / ss_hot /
  ff_cold; statics below). The loop (gX -> sink -> dX -> amplifier) crossed unity at
  4-19 MHz with 45-67 degrees of phase margin over the corners and the line's range at
  Icp 22.4 uA (an AC run with the loop broken at the amplifier's input, on a test copy of
  the cell; not a committed bench, not re-run at 24.2 uA).
- **CMFB**: two source-degenerated NMOS pairs (R_deg 62 kohm = 0.35 V / 5.6 uA, linear over
  a line's +-0.35 V) compare vtp and vtn with vcmc into 20 kohm loads; an undegenerated
  pair (2.8 uA tail) turns la - lr into a push (PMOS 4u/2u) and a pull (NMOS 1u/8u) of
  1.4 uA each on both dumps: net +-1.4 uA, ~120 uA/V of common mode. The amplifiers
  answer with In = Ip + Iinj, so the lines lose Iinj only while both their devices sit on
  them (the overlap): a common-mode correction of +-70 nA a line at 5 % overlap duty.
- **Preset**: NMOS 4u/0.13u from each line to vcmc.
- **Power** (blocks: pump.sp at the lock vd, schematic): 0.223 / 0.173 / 0.284 mW (tt /
  ss_hot / ff_cold).

Statics (blocks: `benches/pump_cp.sp` at the lock vd, -0.067 / +0.328 / +0.265 V, schematic;
the loop bench's own pump_cp.sp run at its lock vd gives the same Icp within 0.01 uA):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| icp_ua at the lock vd (mean of the two sources) | 24.35 | 20.13 | 29.32 |
| source with its line at vcmc + 0.35 V / - 0.35 V, against vcmc, % | -3.7 / +0.5 | -3.5 / +0.3 | -4.3 / +0.6 |
| compliance (sources within 10 %, dumps within 5 mV), V a line | >= 0.45 | 0.40 | >= 0.45 |
| largest dump tracking error within +-0.35 V, mV | 2.5 | 3.8 | 1.6 |

At ss_hot the dump tracking error reaches 5.1 mV at 0.425 V, so the compliance reads
0.40 V (0.425 V at Icp 22.4 uA), still over the +-0.35 V a line that the control range
takes.

Pump bench (`bash benches/pump.sh`, `signoff sim signoff/pll.toml pump`): lines and
both C1 preset at vd = -0.7 V, the corner's lock vd (from the oscillator bench) and
+0.7 V, one after another on one core; static phase error is fb minus ref at pfd's
inputs at zero net charge. The balance is found by charge balance (`benches/pump.sp`):
run A (1.6 ns) finds the source offset at which the two inputs meet at pfd; one 31.5 ns
transient then holds cycles E1, E2, E6, E7 at that offset, E3 and E5 with the reference
20 ps earlier and E4 20 ps later (an order that cancels to first order the charge that
follows a moved edge, the dividers' cycle-to-cycle alternation and a steady drift); each
cycle's net differential charge is read by 0 V ammeters on the pump's outputs into a
1 pF bench integrator (the vd slope would carry earlier cycles' charge through R into
C1); the balance is the offset less the mean charge over the gain from the +/-20 ps
cycles. A second full run is made when the balance lies over 5 ps away, then up to three
short secant runs; a mismatch sample (the pump bench's and the spur's, SIGNOFF_SEED set)
makes a short run (11.5 ns) in place of the second full run (31.5 ns) and prints no
up/down mismatch, its row being the static phase error alone (pump.sp's fullmax = 1; on
seeds 1 and 2 at tt, ss_hot and ff_cold the points' static phase errors moved by 0.21 ps at most,
runs `signoff sim signoff/pll.toml pump --samples 2` before and after that change).
updn_mismatch is 200 (gup - gdn)/(gup + gdn) from the charges 20 ps either side; it sits
on the rounded corner of charge against offset (about 1.5 % a ps at tt, -0.7 V), and moved by up to 3 % at the three corners and 5 % on two mismatch samples
against the earlier search, whose figures the table below gives (the static phase error
moved by 0.33 ps at most at the three corners, 0.6-1.2 ps on the samples; datasheet,
CI). Steps: chgtol 3e-16, trtol 2 (the charge at the inputs' meeting offset 0.068 fC,
against 0.063 fC at 2 ps steps). Schematic; runs as named in each cell (ff_cold's lock
point is blocks' pump.sp run at blocks' lock vd; the others are the pump bench's own lock
point), all with the earlier search.

| figure | tt (pump tt) | ss_hot (pump ss_hot) | ff_cold (pump ff_cold, blocks) |
|---|---|---|---|
| lock band, lock vd, V | 3, -0.068 | 3, +0.324 | 4, +0.265 |
| static phase error at -0.7 V / lock / +0.7 V, ps | +1.1 / -1.4 / -2.3 | +3.6 / +1.5 / -5.1 | +0.5 / +2.2 / -1.2 |
| up/down mismatch at -0.7 V / lock / +0.7 V, % | -0.2 / +1.1 / +1.7 | -0.6 / +0.2 / +1.4 | -1.0 / -0.6 / +1.4 |
| static phase error, worst of ten mismatch samples, ps | -15.3 (sample 8; CI) | -22.2 (sample 8, +0.7 V) | +12.8 (sample 2; CI) |
| mismatch samples: static phase error range, ps | -15.3 .. +15.2 (CI) | -22.2 .. +20.9 | -11.5 .. +12.8 (CI) |
| mismatch samples: up/down mismatch range, % | -4.2 .. +3.3 (CI) | -2.7 .. +2.6 | -5.5 .. +5.7 (CI) |

Rows: `static_phase_error` (|SPE| <= 30 ps over the ten samples at every corner) is met at
ss_hot (worst -22.2 ps, sample 8 at +0.7 V; pump ss_hot), with no run at tt or ff_cold
among those named here; `static_phase_error_corners` (nominal devices, +-30 ps) is met at
ss_hot (-5.1 ps, pump ss_hot), and the by-hand tt and ff_cold figures above lie within
its limits, but the row itself has no run there among those named here. With the single fb inverter and Icp 22.4 uA the row
`static_phase_error` was missed at ss_hot by one sample (-34.1 ps; Design failures, "The
transistor loop after the steered pump and the bias's repair"). The attempts on the
switches' mismatch are in Design failures, "Detector, pump and filter".

The pump bench at tt with the earlier search (pump tt) ran its three points side by side in
4.3 minutes under the machine's load; with the charge balance a run takes about 2 minutes
on one core (README, bench table).

Faults (`tests/faults/`), from signoff's fault check in CI at commit c184d0f (this
design, the pump bench by charge balance): `cp_amp_line.patch` (amplifier B reading vtp)
is caught: with it the row `static_phase_error_corners` fails, +475.0 / +566.1 / +424.8 ps
at tt / ss_hot / ff_cold. `cp_up_mirror.patch` (the up current's source at 1.4 x its twin)
is not caught: -5.05 / -10.04 / -2.82 ps against -2.35 / -5.10 / +2.34 ps nominal, well
inside +-30 ps. The steered
pump's amplifiers set each line's sink to its source at the line's voltage, so the up and
down currents stay equal whatever one source's width; the fault stands among the faults
not caught in signoff's pending list.

## lf (`cells/lf.spice`)
Per line: R 38 kohm (rppd 1u x 146.9u) to C1 18 pF (cmim 109.5 um square) to vss;
Ccm 0.2 pF per line to vss (holds the pump's common-mode kicks, which the floating C2 does
not see); C2 = 0.2 pF floating. Half circuit as drawn: C2h = 2 C2 + Ccm = 0.6 pF.
The half circuit the loop sees, with the bank at the lock band, the pump's output and the
wires on the lines, fitted to the lines' AC impedance at 1 kHz, 0.2 MHz and 10 MHz
(`benches/lf_params.sp`, through `benches/pump_params.sh`):

| figure (blocks: lf_params.sp at the lock point, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| R, kohm | 37.82 | 42.52 | 33.73 |
| C1, pF | 18.03 | 19.84 | 16.23 |
| C2h, pF (drawn: 0.6) | 0.838 | 0.858 | 0.718 |
| fit error at 1 kHz (Im(Y)/w against C1 + C2h), % | -0.09 | -0.20 | -0.07 |

C2h is 0.12-0.26 pF over the drawn 0.6 pF: the bridge's varactors, the pump's output (its
off switches, the amplifiers' and the CMFB's input gates) and the 40 fF line wire.

## spur (`benches/spur.sp`, through `benches/blocks.sh`)
The pump bench's circuit at the lock point (lines and C1 preset at the lock vd, the bank at
the lock band), its sources at the balance that benches/pump.sp finds there; 4 reference
cycles kept after 20 (the differential ripple still grows after 41 ns, so late cycles stand
for lock better than many early ones; the spur moved by 0.2 dB at most against 31 cycles
from 41 ns on the same waveforms); pllmeasure spur with the oscillator bench's Kv at the
lock point and the lock band's Kcm at vd = 0.
The table below is from the earlier record (31 cycles), before that change. Steps:
pump.sp's control (chgtol 3e-16, trtol 2, 100 ps at most between edges), the kept cycles
resampled every 5 ps; a 5 ps ceiling over the whole run, as before, took 1.5-2.7 times as
long. The two agree within 0.02 dB at ss_hot and ff_cold; at tt, where the differential
ripple at fref is 4-9 uV and the steps resolve it to about 4 uV, they differ by 0.03-0.63
dB and each lies 0.05-2.5 dB from a run with 2 ps steps (the deck's header gives the runs).

| figure (blocks: spur.sp, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band, lock vd, V (blocks' tuning) | 3, -0.067 | 3, +0.328 | 4, +0.265 |
| sources' offset at the balance (spur_offset_ps), ps | -142.0 | -194.4 | -99.7 |
| vd ripple at fref, mV | 0.0080 | 0.0298 | 0.0239 |
| common-mode ripple at fref, mV | 0.357 | 0.513 | 0.348 |
| Kv at the lock point, Kcm (lock band, vd = 0), MHz/V | 245.9, 4.1 | 173.2, 5.1 | 206.6, 1.6 |
| reference spur (k = 1), dBc | -103.3 | **-96.2** | -99.2 |
| spur at 2 / 3 / 4 / 5 fref, dBc | -109.6 / -113.4 / -116.4 / -119.0 | -102.4 / -106.4 / -109.6 / -112.5 | -105.5 / -109.3 / -112.2 / -114.6 |

spur_offset_ps is fb minus ref at the sources at the balance: the static phase error at
the lock vd (-1.4 / +1.5 / +2.2 ps) less the two input paths' skew (140.6 / 195.9 /
101.9 ps). The bound at fref,
|Kv Vd| + |Kcm Vc|, is 1.97 + 1.46 kHz at tt, 5.16 + 2.62 kHz at ss_hot and
4.94 + 0.56 kHz at ff_cold (arithmetic on the printed figures): the common mode's share
is as large as the differential one at tt. Rows `ref_spur` (<= -45 dBc) and
`ref_spur_stretch` (<= -50 dBc) are met at the three corners, worst -96.2 dBc at ss_hot;
`ref_spur_mismatch` (ten samples at tt): worst -95.6 dBc, sample 6 (CI at commit c184d0f, seeds 1-10).

## Loop parameters for the model
`bash benches/pump_params.sh OUTDIR CORNER LOCK_BAND LOCK_VD` prints, at the corner (under
signoff's header and netlist when SIGNOFF_HEADER is set), icp_ua (benches/pump_cp.sp),
r_kohm, c1_pf, c2h_pf and fit_error_pct (benches/lf_params.sp), overlap_ps and
updn_mismatch_pct (benches/pump.sp at the lock vd) and spur_offset_ps (the balance offset
for the spur deck); LOCK_BAND and LOCK_VD are pllmeasure's lock_band and lock_vd from
benches/tuning.sh. benches/blocks.sh calls it after the tuning; with `balance` as fifth
argument only pump.sp runs. updn_mismatch_pct is the dynamic one near the balance: the
static In - Ip is held at the injection (+-1.4 uA at most) by the amplifiers.

## Open
- The static phase error over mismatch: the ten samples at ss_hot lie within -24.4 ..
  +21.5 ps on this design, -16.5 .. +15.0 at tt and -12.2 .. +12.5 at ff_cold (CI at
  commit c184d0f, the pump bench by charge balance); the row is met at every corner. What
  remains is the detector's and the switches' timing and the saturated switches' node charge (Design
  failures, "Detector, pump and filter").
- The pump and spur decks and the settling run's behavioural /30 drive fb through one
  copy of div15's output stages, benches/div15_fb.spice: it must follow cells/div15.spice.
