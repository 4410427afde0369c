# Jitter estimate

Random jitter and phase noise on this page are ESTIMATES. ngspice has no periodic noise
analysis and its devices are silent in transient, so the loop's random jitter cannot be
read from a simulation of the loop: it is estimated from small-signal noise densities
(`.noise` at a bias point, and later the oscillator's impulse sensitivity), each shaped to
the output phase by the loop model's linear transfer functions and integrated from 10 kHz
to 100 MHz. The jitter of a noiseless transient is never given as random jitter.

This page holds the shaping and the integral in the model (`pllmodel jitter`,
model/loop/noise.hpp), the pump's and the filter's densities from `benches/pump_noise.sp`,
the free-running oscillator's S_φ from its impulse sensitivity and `.noise` ("The
oscillator", below), the reference buffer's and the dividers' from `benches/ref_noise.sp`
and `benches/div_noise.sp` (`pllmodel edge-noise`, model/loop/edge_noise.hpp), the
bridge taps' differential density from `benches/taps_noise.sp` ("The bridge taps", below),
and the assembly of all six sources (`benches/jitter.sh`), which the blocks bench runs at
every corner for the row the specification sets (integrated jitter at most 1.5 ps rms).

## The loop and the transfers

The loop is the one the bandwidth and peaking rows use (loop_response.hpp, response.hpp),
at the lock point that `pllmodel response` finds in the corner's tuning table (the band
reaching N fref with the smallest |vd|, Kv the slope of the table's monotone cubic there):

    G(s) = 2 Icp Z(s) Kv / s                      forward gain, detector phase to output phase
    Z(s) = (1 + s R C1) / (s (C1 + C2h) (1 + s R C1 C2h / (C1 + C2h)))   half circuit
    T(s) = G(s) / N                               gain around the loop
    H(s) = G(s) / (1 + T(s))                      reference phase to output phase

The factor 2 is the differential pump's: a differential current i_d = i_vtp − i_vtn into
the lines gives vd = vtp − vtn = i_d Z(s) on the half circuit (a floating C2 counts twice
in C2h), and the pump's signal is i_d = 2 Icp · φe/2π, so the detector's gain as the half
circuit sees it is 2 Icp/2π. The pump-current trim scales Icp by (8 + code)/9 (page
"Pump-current trim"); `--trim K` takes the code the logic sets at the corner's lock point.

Each source, a one-sided density S_x(f), reaches the output phase through |X(j2πf)|²:

| Kind | Density, one-sided | Transfer to the output phase | In band | Out of band |
|---|---|---|---|---|
| `vco` | S_φ of the free-running oscillator, rad²/Hz | 1/(1 + T) | 1/T | 1 |
| `ref` | reference path's phase, rad²/Hz at fref | H | N | G |
| `div` | feedback divider's phase, rad²/Hz at its output (fref) | H | N | G |
| `pump` | pump's i_d, A²/Hz, averaged over the reference cycle | (2π / (2 Icp)) H | 2π N / (2 Icp) | 2π Kv Z / s |
| `res` | open-circuit noise at vd with the pump off, V²/Hz | (2π Kv / s) / (1 + T) | 2π Kv / (s T) | 2π Kv / s |
| `taps` | the bridge taps' difference v(vbp, vbn), V²/Hz | −(2π Kv / s) / (1 + T) | 2π Kv / (s T) | 2π Kv / s |

`pump` and `res` are one path: (2π/(2 Icp)) H = 2π Kv Z/(s (1 + T)), and a current density
S_id gives the open-circuit vd the density S_id |Z|²; the tests hold the two within 0.5 %
of each other at every frequency (test_noise.cpp, noise_pump_and_res_agree_through_z).
`taps` takes `res`'s path with the sign of −vd (kTapsGain = −1 in noise.hpp): a rise of
vbp lifts the vtp half's varactor gates as a fall of vtp does, a fall of vbn lifts the vtn
half's Vgs as a rise of vtn does, so v(vbp, vbn) tunes the oscillator as −vd does, with the
gain of one that the bridge's symmetry gives (the varactors' body bias differs between the
two ways of moving a Vgs and is left out; the gain is not measured on transistors). The sign
does not enter |X|²; the tests hold `taps` to `res` at every frequency and a flat density
through a loop of 1 fA to its integral S_t Kv² (1/f1 − 1/f2) (test_noise.cpp,
noise_taps_known_integral: 5.602 ps for (100 nV)²/Hz at 264 MHz/V, where a gain of 2 reads
11.2 ps). Sources are taken as independent: S_out = Σ S_x |X|².

L(f) and S_φ: the single-sideband L(f) in dBc/Hz is S_φ/2 for small phase, so
S_φ = 2 · 10^(L/10) (sphi_of_dbc and dbc_of_sphi, the one conversion); a `vco` file holds
S_φ in rad²/Hz, and the command prints L of the total output as
`phase_noise_estimate_1mhz_dbc` and `_10mhz_dbc`.

The integral: σ² = ∫ S_out(f) df from f1 to f2, by the trapezoid rule in ln f (S_out f
against ln f) on 100 points a decade, both ends on the grid; on a flat density it reads
high by h²/12 = 4.4·10⁻⁵ (h = ln 10/100). The densities are interpolated log-log between
their own grid points (a power law is exact). The rms jitter is σ/(2π f0), f0 = N fref =
7.5 GHz. A flat L = −100 dBc/Hz over 10 kHz to 100 MHz with no loop is S_φ = 2·10⁻¹⁰
rad²/Hz, σ² = 0.019998 rad², σ = 0.1414 rad and 3.0009 ps: the tests take it to 5 fs, so
a one-sided/two-sided slip (×√2), a radians/cycles slip (×2π) or L taken as S_φ (÷√2)
all fail.

## `pllmodel jitter`

    pllmodel jitter PARAMS TUNING --source KIND:FILE [--source ...] [--f1 1e4] [--f2 1e8]
                    [--trim K] [--pump-duty D] [--require K1,K2,...] [--dump FILE]

PARAMS and TUNING are the corner's `model.params` and `tuning.tsv` (as `pllmodel
response` takes them). Each kind at most once. A source file is text: a header line
`f_hz psd`, then one row a line, `f psd`, frequencies rising and above 0, densities above 0
in the kind's unit (table above); blank lines and lines starting with `#` are skipped. A
missing file, a wrong header, a garbled or short row, fewer than two rows, a density that
does not cover [f1, f2] (and 1 and 10 MHz, where the phase noise is printed), f1 ≥ f2, an
unknown kind, a kind given twice or a kind that `--require` lists and no `--source` gives:
the command prints nothing on stdout and exits 2 (`benches/jitter.sh` requires all six).
`--pump-duty D` multiplies a pump density taken in the pump's on state by D (below);
default 1, a file already averaged.

Figures, all estimates: `jitter_estimate_ps` (total), `jitter_estimate_<kind>_ps` a source,
`phase_estimate_mrad` (σ), `phase_noise_estimate_1mhz_dbc`, `phase_noise_estimate_10mhz_dbc`
(L of the total output), and the loop they were taken on (`lock_band`, `vd_lock_v`,
`kv_lock_mhz_per_v`, `bw_lock_mhz` at that trim code, `trim_code`, `pump_duty`). `--dump
FILE` writes the output densities by source, 20 points a decade: a header `f_hz total
KIND ...`, rad²/Hz one-sided, for the phase-noise plot.

## Pump and filter densities: `benches/pump_noise.sp`

Plain ngspice on the real `bias`, `cp` (trim pins at the lock code) and `lf`, Sparse
solver (KLU breaks `.noise`), 10 kHz to 100 MHz at ten points a decade:

    benches/run_deck benches/pump_noise.sp -c CORNER -o DIR -p vd0=VD -p band=B -p trim=K

with VD, B and K the corner's lock vd, lock band and trim code from its blocks run.

Run 1, the pump on, as in lock during the up/down overlap: up and dn high, so each
line's source and sink sit on the line. The lines are held at the lock point (vcmc ± vd0/2)
by bench sources; two current-controlled sources make v(nid) = i_vtp − i_vtn, and its
`.noise` is the pump's differential Norton current density, A²/Hz. In that state a line's
matching amplifier sees its sink on the line, not on the dump, so its loop is open and at
DC it drives the sink's gate to a rail (7 mV at tt, the sink off and 24 µA into each line);
in lock it never gets there in 100 to 250 ps, as C_m holds the gate. The deck takes the
gates from an operating point in the idle state and holds them there through a noiseless
bench resistor. Run 1 therefore has the channel noise of the four current devices and
their switches at their lock bias, and leaves out the amplifiers' noise on the sinks'
gates and their tracking in the idle state (the sink follows its source's slow noise
through the dump, so in lock the two partly cancel below the amplifier's 4 to 19 MHz): an
upper estimate in band. The PMOS sources share the reference's gate line, whose noise
moves both lines alike and leaves i_d.

The duty: the four devices reach the lines only in the overlap, t_ov of each 4 ns
reference period (`overlap_ps` of `benches/pump.sp` at the lock point), and sit on their
dumps otherwise. The lines see the on-state current gated by a window of duty d =
t_ov/T_ref. For white noise the gated density below fref/2 is d S_on (the gating folds
the whole spectrum down); for noise far slower than fref it is d² S_on (the window's
mean passes it). The estimate takes d S_on over the whole band (`--pump-duty d`), exact
for the white part and above the flicker part by 1/d (about 40).

Run 2, between overlaps: the pump idle on `lf`, with the oscillator's bank at the lock
band on its coil and the lines' 40 fF runs (as `benches/lf_params.sp` loads the lines),
the lines' DC held at the lock point through 1 GΩ noiseless bench resistors (1e-3 of the
lines' admittance at 10 kHz). Its `.noise` of v(vtp, vtn) is the `res` density: the
filter's two rppd, with the idle pump's and the bank's share; the rppd's own share comes
from their per-device spectra (`vd_noise_lf_v_rthz_1mhz`).

## Figures (estimates)

Schematic view (transistors, kit models, estimated wire loads). Every figure below is an
ESTIMATE. The runs, by hand, one ngspice thread each:

- **blocks C**: `signoff sim signoff/pll.toml blocks --corner C --samples 0 -j 1` at tt,
  ss_hot and ff_cold (this design, the pump-current trim in): the corner's `model.params`,
  `tuning.tsv`, lock band, lock vd, trim code (`lock_trim_code`) and `overlap_ps`.
- **pump_noise C**: `benches/run_deck benches/pump_noise.sp -c C -p vd0=VD -p band=B -p
  trim=K` with blocks C's lock point (run_deck's corner header).
- **jitter C**: `pllmodel jitter` on blocks C's `model.params` and `tuning.tsv` with
  `--trim K`, the sources from pump_noise C: `pump:pump_on.tsv --pump-duty d` (d =
  overlap_ps / 4000) and `res:vd_idle.tsv`; and each alone, the pump also at d² (the lower
  bound of its flicker part) and `res:vd_idle_lf.tsv` (the filter's rppd alone).

| Corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band, vd, trim code (blocks) | 3, −0.039 V, 0 | 3, +0.334 V, 2 | 4, +0.286 V, 2 |
| Kv at lock, bandwidth at that code (jitter) | 246 MHz/V, 3.04 MHz | 188 MHz/V, 2.70 MHz | 208 MHz/V, 3.43 MHz |
| overlap, duty d (blocks) | 155.6 ps, 0.0389 | 208.3 ps, 0.0521 | 111.9 ps, 0.0280 |
| pump on, i_d at 1 MHz (pump_noise) | 6.04 pA/√Hz | 6.19 pA/√Hz | 7.22 pA/√Hz |
| pump on, i_d at 10 kHz (pump_noise) | 33.7 pA/√Hz | 33.6 pA/√Hz | 45.5 pA/√Hz |
| pump averaged, √d · i_d at 1 MHz | 1.19 pA/√Hz | 1.41 pA/√Hz | 1.21 pA/√Hz |
| lines between overlaps, vd at 1 MHz (pump_noise) | 33.3 nV/√Hz | 40.6 nV/√Hz | 28.0 nV/√Hz |
| of which the filter's rppd | 33.2 nV/√Hz | 40.5 nV/√Hz | 27.9 nV/√Hz |
| jitter, pump alone at d (upper) | 0.233 ps | 0.255 ps | 0.167 ps |
| jitter, pump alone at d² (flicker's lower bound) | 0.046 ps | 0.058 ps | 0.028 ps |
| jitter, res alone (vd_idle) | 0.161 ps | 0.158 ps | 0.106 ps |
| jitter, res, the filter's rppd alone | 0.158 ps | 0.158 ps | 0.105 ps |
| jitter, pump (d) and res | 0.283 ps | 0.300 ps | 0.198 ps |
| L at 1 MHz, pump (d) and res, closed loop | −106.0 dBc/Hz | −105.2 dBc/Hz | −109.6 dBc/Hz |
| L at 10 MHz, pump (d) and res, closed loop | −126.8 dBc/Hz | −128.3 dBc/Hz | −128.0 dBc/Hz |

Reading them (estimates): the filter's rppd are 2 · 4kTR at vd below its third pole
(38 kohm at tt: 2 · 4kT · 37.8 kohm = 1.25e-15 V²/Hz, 35.3 nV/√Hz; the bench's 33.3 at
1 MHz is that over |1 + s R C2h + C2h/C1|); the pump's on-state density is the four current
devices' (each near 2qI, weak to moderate inversion: 4 · 2q · 22 uA ≈ 2.8e-23 A²/Hz, 5.3 pA/√Hz at
100 MHz), with a flicker part that rises below about 300 kHz. The pump's share spans 0.03
to 0.25 ps between the two time averages over the corners; the upper one, with the gates held, is the
figure carried until the oscillator's part can say how much of the budget is left. Against
the architecture's budget (jitter estimate at most 0.8 ps; in-band at most −105 dBc/Hz),
pump and filter together take 0.20 to 0.30 ps over the three corners, the most at ss_hot
(the widest overlap, 208 ps), and their L at 1 MHz lies at
−105.2 to −109.6 dBc/Hz (the oscillator's share is not in yet; near the bandwidth it adds).
ff_cold's filter is the quietest (R 33.7 kohm at −40 °C: 28 nV/√Hz at vd).

## The oscillator

The `vco` source: S_φ of the free-running oscillator, an ESTIMATE from the schematic and the
model, as in "A general theory of phase noise in electrical oscillators" (A. Hajimiri and
T. H. Lee, IEEE Journal of Solid-State Circuits, 1998; the sections on the impulse
sensitivity function, on cyclostationary noise sources and on the up-conversion of 1/f
noise). Three steps, all on the settled run at the lock point that blocks.sh's settled check
already makes (no simulation time added to it):

1. **ISF from charge kicks** (`benches/osc_tune.sp`, `kicks=32`): 32 pulses of 10 fC into
   outp and out of outn (a bench stimulus, 3 ps each), 16 + 1/32 cycles (2.14 ns) apart from
   66 to 132 ns, between the first count window (52-60 ns) and the second (140-150 ns), so
   that their phases step across the cycle by 1/32. A kick at the swing's peak moves the
   amplitude, which relaxes with 0.26 ns (measured: 0.6 of the excess left after each cycle;
   2Q/ω0 = 0.36 ns), so 2.14 ns is 8 time constants and each kick's phase step is read from
   1 ns after it. `pllmeasure isf` fits the rising zero crossings of v(outp,outn) in a window
   before and one after each kick with one drift shared by both, t_n = a + b n + c n² + d
   [after], and takes dφ = −2π d / T; Γ(x) = dφ q_max / q, with x = 2π (u + 3/4) (u the
   fraction of the cycle after the rising crossing: v(outp,outn) = A cos x, and an ideal LC
   tank has Γ = −sin x), q_max = C A, C = 1/(ω0² L) with L = 1.00 nH (the coil), A the
   differential peak amplitude. Only dφ/dq enters S_φ; q_max scales Γ alone. A 6th-order
   Fourier series of the 32 readings gives Γ's rms and dc value c0 (`isf_rms`, `isf_dc`).
   Linear in q: at 20 fC (43 mrad at most) Γ's rms reads 0.714 against 0.712 at 10 fC, the
   series within 0.023 (2 % of the peak). Neither count moves: 52-60 ns identical with and
   without kicks, 140-150 ns 4.5 kHz apart at tt (the kicks leave 26 µV on the lines; 2 kHz
   at the lines' vd), and at ss_hot identical and 3.7 kHz apart (the deck's header).
2. **The devices' noise at the cycle's frozen points** (`benches/osc_noise.sp`, one ngspice
   run): the same run writes the voltages of the tank, the lines, the taps and the
   oscillator's inner nodes (tail, tail gate, the tail switch's node, the four bridge nodes,
   the bank's switch nodes and gates) at 32 points of one cycle (the first after 61 ns); for
   each point the deck holds the tank nodes with DC sources (their currents: the Norton noise into the tank,
   differential, (I(Vfp) − I(Vfn))/2), the lines with DC sources (their noise is the `res`
   source), and the inner nodes at DC only through noiseless 1e9 H inductors (open at every
   analysed frequency, so the tail's noise still reaches the tank through the pair), and runs
   `.noise` from 1 kHz to 100 GHz at 5 points a decade with each device's spectrum
   (19 to 22 s a corner for all 32 points). The bias block, the vco and the band bits are the
   real ones; the tank's loads (the /2, the output buffer) are left out, as with the tank
   held they reach it only through their gate capacitance.
3. **The combination** (`pllmeasure osc-pn`, model/osc_noise.hpp): each device's density
   D_m(f) at point m gives G(x, f) = Γ(x) s(x) √D(x, f) (the cyclostationary source's
   Γ_eff = Γ α), and with G_n its Fourier coefficients over the cycle

       S_φ(Δf) = ( |G_0(Δf)|² + 2 Σ_{n=1..8} |G_n(n f0)|² ) / ( q_max² (2π Δf)² )   rad²/Hz, one-sided

   (white noise: S_i Γ_rms² / (q_max² Δω²), L = S_φ/2, the paper's white-noise result; a
   source's 1/f noise rises through Γ_eff's dc value, 1/f³). s(x) is the sign of the share:
   the tail current is steered by the pair (drawn from outn while v(outp,outn) > 0, from outp
   below), so every device whose noise reaches the tank through the tail current (the tail,
   its switch, its mirror diode and gate filter: `tail`; the bias block: `bias`) has
   s = sign(v(outp,outn)); the others keep their direction, s = +1. Checked at tt with an AC
   current into the tail node at each frozen point: α = +0.49 over the half cycle after the
   rising crossing, −0.49 over the other half, 0 at the crossings. Sources are grouped by
   instance (`pair`, `tail`, `bias`, `coil`, `varactor`, the bridge's rppd and coupling
   cmim `bridge`, the switched bank `bank`); each device's flicker mechanisms are also
   taken alone (`flicker`).

`benches/osc_noise.sh RUNDIR OUTDIR` runs steps 2 and 3 on a settled run and prints the
figures; blocks.sh calls it at its settled step, and OUTDIR/vco.psd (1 kHz to 1 GHz, 20 points
a decade, `f_hz psd`) is `pllmodel jitter`'s `vco` source. Figures, all ESTIMATES:
`osc_pn_estimate_1mhz_dbc`, `osc_pn_estimate_10mhz_dbc`, `osc_pn_estimate_100khz_dbc`,
`osc_pn_estimate_1mhz_<group>_dbc`, `osc_pn_estimate_1mhz_tail_flicker_dbc` and `_bias_`,
`osc_pn_estimate_1mhz_flicker_dbc`, `osc_pn_flicker_corner_estimate_hz` (the 1/f³ corner),
`tail_flicker_corner_estimate_hz` (the tail current's own 1/f corner, cycle mean),
`tail_gamma_eff_dc` and `tail_gamma_eff_rms` (the tail device's Γ_eff over α's rms),
`osc_fom_estimate_dbc` (−L(1 MHz) + 20 log10(f0/1 MHz) − 10 log10(P/1 mW), P = vdd times the
coil centre tap's mean current, the core's), `isf_rms`, `isf_dc`; OUTDIR/vco_devices.txt lists
each device's L at 1 MHz.

### Figures (estimates)

Schematic view. The runs, by hand, one ngspice thread each, on this worktree's decks: the
settled point of each corner's lock (CI at 99bc501: tt band 3 preset −44.83 mV, the
table's lock-point row; ss_hot band 3 preset +332.92 mV, the same; ff_cold band 4 at the
lock vd +286.3 mV, blocks.sh's own settled point) as **osc C**: `benches/run_deck
benches/osc_tune.sp -c C -p band=B -p vdmax=0 -p vdpt=V -p tset=52n -p tend=60n -p tset2=140n
-p tend2=150n -p kicks=32` (150 ns, 4 to 8 minutes on a shared machine), then **pn C**:
`bash benches/osc_noise.sh osc C's folder OUT` (19-22 s for the 32 points' `.noise`, 2 s for
the C++). **jitter C**: `pllmodel jitter` on CI's blocks C `model.params` and `tuning.tsv`
with its trim code and `--source vco:OUT/vco.psd` alone. **blocks tt**: `signoff sim
signoff/pll.toml blocks --corner tt --samples 0 -j 1` on this worktree (15 minutes, every row
met): its tuning table, pump and filter parameters and trim identical to CI's at 99bc501,
`settled_error_mhz` −0.0945 against CI's −0.0910 (the kicks, 3.5 kHz), and the oscillator's
figures identical to pn tt's (osc_noise.sp 18 s). **blocks ff_cold**, alike (blocks.sh's own
settled point, with its kicks; every row met): tuning table, parameters and trim identical to
CI's, the 52-60 ns count identical, the 140-150 ns count the same to its six digits, the lines
66 µV higher there, so `settled_error_mhz` 0.2915 against CI's 0.3052 (13.7 kHz at Kv); the
oscillator's figures identical to pn ff_cold's (17 s).

| Corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| Γ rms, dc c0 (pn) | 0.712, 0.011 | 0.715, 0.011 | 0.729, 0.017 |
| amplitude, q_max (pn) | 1.106 V, 498 fC | 0.984 V, 443 fC | 1.149 V, 517 fC |
| core power (osc) | 4.83 mW | 3.85 mW | 5.66 mW |
| L at 1 MHz, free-running (pn) | −102.1 dBc/Hz | −99.9 dBc/Hz | −98.3 dBc/Hz |
| L at 10 MHz, free-running (pn) | −132.3 dBc/Hz | −131.3 dBc/Hz | −131.2 dBc/Hz |
| at 1 MHz: bias | −104.6 | −101.7 | −101.1 |
| at 1 MHz: tail (of which its flicker) | −106.3 (−120.0) | −105.5 (−118.8) | −101.9 (−115.8) |
| at 1 MHz: pair | −114.6 | −113.7 | −115.2 |
| at 1 MHz: coil | −120.5 | −118.2 | −121.6 |
| at 1 MHz: varactor, bridge, bank | −129.7, −132.7, −133.6 | −128.2, −130.3, −129.5 | −131.0, −133.3, −134.2 |
| at 1 MHz: all flicker | −114.0 | −111.3 | −110.2 |
| 1/f³ corner; tail current's 1/f corner | 72 kHz; 74 kHz | 81 kHz; 83 kHz | 70 kHz; 71 kHz |
| tail Γ_eff: dc, rms (over α's rms) | 0.148, 0.515 | 0.192, 0.517 | 0.221, 0.561 |
| FoM at 1 MHz | 172.7 dB | 171.6 dB | 168.3 dB |
| jitter, vco alone, closed loop (jitter) | 0.185 ps | 0.268 ps | 0.242 ps |
| L at 1 MHz, vco alone, closed loop (jitter) | −107.6 dBc/Hz | −104.5 dBc/Hz | −105.1 dBc/Hz |

![phase noise by source, tt](../plots/osc_phase_noise.png)

(doc/plots/osc_phase_noise.png: pn tt, `benches/osc_pn_plot.sh`.)

Reading them (estimates). Hand analysis: Leeson's L = 10 log10(2 F kT / P_s · (f0 / (2 Q
Δf))²) with the tank's own loss (Rp = 400 Ω with the loads, `benches/osc_gm.sp`; Q = Rp /
(ω0 Ldiff) = 8.5), P_s = A²/(2 Rp) = 1.53 mW and F = 1 gives −119.8 dBc/Hz at 1 MHz (tt);
the bench's tank losses (coil, varactors, bridge, bank) sum to −119.6 dBc/Hz, and with the
pair's channel noise the white sources reach −113.4 dBc/Hz (F = 6.4 dB). The total at
1 MHz, −102.1 dBc/Hz at tt and −98.3 to −99.9 at the other corners, misses the
architecture's budget of −105 dBc/Hz by 3 to 7 dB: 90 % of it at tt is the tail current's
low-frequency noise carried to the offset by Γ_eff's dc value, and most of that is the tail
gate's own filter resistor (XRF, 20 kΩ: −106.7 dBc/Hz) and the bias's Iv branch (XMVA:
−106.8 dBc/Hz), both multiplied by the tail's gm below the filter's 1.6 MHz pole; the tail's
devices' 1/f noise alone is −120 dBc/Hz at 1 MHz (the long tail device and tail capacitor
that "On-chip voltage controlled oscillator for clock data recovery systems" (S. Jayaraman,
M.S. thesis, 2009), section 3.5, describes do their part; its filter does not). Γ_eff's dc
value comes from the ISF's asymmetry: the loaded tank's Γ crosses zero 0.1 rad before the
voltage's peaks and reaches ±1.06 some 0.2 to 0.3 rad before the crossings, so Γ times the
steered square wave α does not average out (doc/failures.md, "Oscillator phase noise over the budget"). In the
closed loop (3.0 MHz bandwidth at tt) the oscillator's share is 0.19 to 0.27 ps, and with
the pump's and the filter's (0.20 to 0.30 ps, above) an RSS of 0.34 / 0.40 / 0.31 ps at
tt / ss_hot / ff_cold, inside the 0.8 ps budget; the reference buffer and the dividers are
not in yet.

A check of the tail path (tt, one 60 ns run of osc_tune.sp with a bench DC current of
0.2 mA drawn from the tail node, counted over 52-60 ns): the oscillator moves by −6.39 MHz
(−6.34 MHz counted, +0.19 mV on the lines, +0.05 MHz at Kv), where the ISF with the frozen
points' α predicts −4.39 MHz (mean of Γ α over the cycle, −0.069, times 0.2 mA over q_max):
the differential ISF reads 0.69 of the tail's quasi-static pushing. Part of the rest is the
common-mode path: the tail current also leaves both tank nodes alike (α_cm = −0.49 at every
point, the same AC probe), and a common-mode charge moves the phase too. One run of the deck
with 32 common-mode kicks (10 fC into each tank node, the same times) gives Γ_cm with rms 0.23
and dc value 0.016, which adds −0.53 MHz: −4.92 MHz, 0.77 of the measured pushing. The rest
(2.3 dB in power) is not identified; a slow mode that the 2.14 ns spacing cuts short (the
bridge nodes' bias settles with 5 kΩ and 350 fF, 1.75 ns) is a candidate. So the tail's and
the bias's low-offset terms are ESTIMATES low by up to (6.39/4.39)² = 2.1 (3.3 dB; 1.0 dB of
it the common-mode path): scaled to the measured pushing, L at 1 MHz would read about
−99.0 dBc/Hz at tt. The common-mode path is not in the product's figures (below).

## Reference buffer and dividers: `benches/ref_noise.sp`, `benches/div_noise.sp`

Every figure in this section is an ESTIMATE. ngspice has no periodic noise analysis, so
each gate on the path of the edge that matters is taken at the one operating point it has
as its output crosses mid-swing, and its noise there is turned into the edge's timing
noise.

The edges. The detector's latches act on ref's and fb's rising edges, each buffered by two
of the detector's inverters (refn, refi; fbn, fbi). On the reference path: ref_in rises,
refbuf's inv_2 output refb falls, its inv_8 output ref rises, refn falls, refi rises
(4 stages). On the feedback path (page "Dividers, buffers and the reference path"): the
tank's edge, div2_cml's I output (i_p − i_n) rises, cml2cmos's y falls, z rises, w falls,
ck3g75 rises; in div15 y_a3 falls (A3 clocked by ck3g75), a3 rises, a3c falls, ck5 rises,
c5 falls (C5 clocked by ck5), fb1 rises, fb2 falls, fb rises; fbn falls, fbi rises
(15 stages). The /15's flops retime to their clocks, whose data inputs settle well before
the clock edge, so of the /15 only the clock-to-fb path counts; nothing retimes to the
tank, so the /2's and cml2cmos's edges count too, and the 15 stages' timing noise adds at
the latch's input. div2_ref and div4_fb (the logic's clocks) are outside the loop and are
not counted. The detector's input buffers are in the `ref` and `div` sources (same
transfer H); its latches and reset are in no source yet.

One deck a path, one ngspice run each, all its stages in the run's control loop:

1. A transient (no noise) of the path as pll_top builds it: refbuf driven through the
   source's 50 ohm with 50 ps edges at 250 MHz (as `benches/div_refbuf.sp`), loaded by the
   detector (its input buffers on the path, its latch held in reset as their load),
   div2_ref and 20 fF of wire; the dividers from a differential sine at the tank's
   amplitude at the lock point (osc.tsv's row, passed by `jitter.sh`) through 50 ohm a
   side, with the real bias cell, fb into the detector's buffer, div4_fb and 30 fF of
   wire, ck3g75 by 40 fF. It finds refi's or fbi's 2nd
   rising edge and, traced back, the edge of each stage that launched it.
2. At each edge every node on the path (and the gates' other inputs) is frozen at its
   transient value by a bench source through a noiseless 1 ohm resistor (1e12 ohm in the
   transient). The holds are bench stimuli that set the operating point.
3. `.noise` of the current that the stage's output hold takes, S_i(f) in A²/Hz (1 kHz to
   100 GHz, five points a decade): the channel noise of every device that drives or
   touches the output, the inputs quiet (their noise is the stage before's). Its DC value
   is the current I that charges the output at the edge (C = I/slew is printed as a
   check).

Why the current and not the output voltage: with the output free, `.noise` at a frozen
switching point gives S_i |Z_out|², whose plateau below the output pole (S_i/g_out²)
belongs to a gate that sits at its switching point forever, not for the tens of ps of an
edge. The edge integrates the noise current on C over its window, the time from the
rail to the crossing, t_w = (swing/2)/slew (model/loop/edge_noise.hpp):

    S_v(f) = S_i(f) (t_w / C)² sinc²(π f t_w),  C = I / slew     the crossing's voltage noise
    S_t(f) = S_v(f) / slew²                                        the edge's timing noise

Noise slow against t_w moves the edge by i_n t_w / I (the delay modulated by the drive
current's noise: the flicker part); white noise gives the variance S_i t_w / (2 I²).
Stages add in power. The output edge is used once a reference period, so its timing is a
sequence sampled at fref: the density above fref/2 folds onto [0, fref/2] as a flat floor
F = (2/fref) ∫ S_t above fref/2, and the phase at fref is

    S_φ(f) = (2π fref)² (S_t(f) + F)                              rad²/Hz at fref

the unit of `pllmodel jitter`'s `ref` and `div` sources (`pllmodel edge-noise`, which
writes them from 1 kHz to 1 GHz, 20 points a decade; above fref/2 the file holds its
value at fref/2, beyond the loop's 100 MHz). The tests hold a white stage to
S_φ = 8π² fref σ_t² within 1 %, a flicker stage to S_i (t_w / C)² / slew² at 10 kHz, and a
zero or negative slew, current or swing, a missing column or density to a failure
(test_edge_noise.cpp).

The reference. The reference source is outside the IP; neither the specification nor the
architecture gives its phase noise, so the `ref` source is the IP's reference path alone
(refbuf and the detector's ref input buffer) and the source's 50 ohm is noiseless in the
deck. A reference's own phase noise would add to `ref` as it is (same transfer, same
unit).

Limits of the estimate: the frozen point holds internal stack nodes at their DC, not their
transient, values; where C = I/slew exceeds the node's own capacitance (y_a3: 36 fF at tt,
against roughly 10 fF of gates and drains by the devices' widths) the frozen current is
above the transient's and that stage's share reads low by that ratio. t_w takes the edge
as a ramp at its crossing slew. The /2's clock gates are held, so their 10 kohm bias
resistors' noise is left out (kT/C on about 140 fF a gate, 0.17 mV rms below 114 MHz:
about 7 fs rms at the clock's 3.6e10 V/s differential slope at tt, against the dividers'
208 fs). The detector's latches and reset are in no source yet.

### Figures (estimates)

Runs, by hand, one ngspice thread each: **jitter C**: `bash benches/jitter.sh OUT C
model.params tuning.tsv K VCO` on the blocks run of CI at 99bc501 at corner C (its
model.params, tuning.tsv with osc.tsv beside it, and its lock trim code K: 0 at tt, 2 at
ss_hot and ff_cold), with a stand-in oscillator density (tests/cases/jitter_vco_standin.tsv,
for the script's test only). The `ref` and `div` figures below do not depend on the
oscillator's density; the pump's and the filter's shares the script printed equal the
table above (0.233 / 0.161 ps at tt, 0.255 / 0.158 at ss_hot, 0.167 / 0.106 at ff_cold).
The total printed with the stand-in is no figure of this design and is not given.

| Corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| tank amplitude a side at lock (osc.tsv) | 0.553 V | 0.492 V | 0.576 V |
| ref: L at fref, 1 MHz / 10 MHz (`ref_pn_estimate_*_dbc`) | −160.0 / −161.7 dBc/Hz | −155.3 / −156.9 dBc/Hz | −164.1 / −166.0 dBc/Hz |
| ref: folded white floor at fref | −162.0 dBc/Hz | −157.2 dBc/Hz | −166.2 dBc/Hz |
| ref: edge timing noise above 1 kHz, refb / ref / refn / refi / all 4 | 39 / 33 / 39 / 52 / 82 fs | 70 / 55 / 68 / 89 / 143 fs | 24 / 20 / 24 / 32 / 51 fs |
| div: L at fref, 1 MHz / 10 MHz (`div_pn_estimate_*_dbc`) | −151.2 / −153.6 dBc/Hz | −147.2 / −149.5 dBc/Hz | −154.6 / −156.9 dBc/Hz |
| div: folded white floor at fref | −154.1 dBc/Hz | −149.9 dBc/Hz | −157.6 dBc/Hz |
| div: edge timing noise above 1 kHz, all 15 stages | 208 fs | 337 fs | 141 fs |
| div: largest stages (fb1, ck5, a3c) | 82, 74, 73 fs | 137, 122, 117 fs | 51, 46, 42 fs |
| div: the /2 and cml2cmos (div2, y, z, w, ck3g75) | 47, 63, 50, 20, 21 fs | 58, 70, 91, 38, 36 fs | 43, 62, 33, 12, 12 fs |
| div: the detector's fb buffer (fbn, fbi) | 39, 52 fs | 69, 89 fs | 24, 32 fs |
| L at the output, 10 kHz, ref / div / pump (at d) shares | −114.7 / −105.1 / −93.8 dBc/Hz | −110.2 / −101.1 / −92.8 dBc/Hz | −118.6 / −108.5 / −96.1 dBc/Hz |
| L at the output, 1 MHz, ref / div / pump (at d) shares | −129.7 / −120.9 / −108.0 dBc/Hz | −125.1 / −117.1 / −106.9 dBc/Hz | −133.8 / −124.2 / −111.3 dBc/Hz |
| jitter, ref alone (`jitter_estimate_ref_ps`) | 0.019 ps | 0.032 ps | 0.013 ps |
| jitter, div alone (`jitter_estimate_div_ps`) | 0.054 ps | 0.084 ps | 0.038 ps |

Reading them (estimates): in band each source reaches the output times N² (29.5 dB). The
dividers' share is mostly the flicker of the drive currents of the /15's small gates (fb1,
1.6/0.8 um, and the /3's and /5's clock-to-output path): at fref their L falls about 8 dB
a decade from 10 kHz and meets the white floor near 10 MHz. At the output the dividers'
share lies 8-13 dB under the pump's (at d) at 10 kHz and 1 MHz, least at ss_hot and
10 kHz (−101.1 against −92.8 dBc/Hz), and the reference path's 8-10 dB under the
dividers'; the detector's two input inverters are about half of the reference path's
share (52 and 39 fs against refbuf's 33 and 39 fs at tt: 1.5 um / 1 um devices against
inv_8's drive). ss_hot is the noisiest (slow edges, least drive). Their shares,
0.04-0.08 ps (div) and 0.01-0.03 ps (ref), raise the pump's and filter's 0.20-0.30 ps by
0.004-0.013 ps in quadrature.

A hand check on fb's stage at tt: its current noise is white near 1e-22 A²/Hz from 1 to
10 GHz (div_fb.tsv), I = 1.17 mA, slew 25 V/ns, t_w = 24 ps, so its white part is
√(S_i t_w / 2) / I = 30 fs of the 32 fs printed (the rest is flicker above 1 kHz), 2.5
times √(kT/C)/slew = 12 fs on its 47 fF.

Run times (jitter C, pump_noise.sp and div_noise.sp side by side, then ref_noise.sp):
48 s at tt, 58 s at ss_hot, 62 s at ff_cold on a shared machine (load 5-6 on 8 cores);
ref_noise.sp alone 4.9 s at tt, div_noise.sp 51 s at tt beside ref_noise.sp (its 8 ns
transient about half, the 15 operating points and `.noise` runs the rest).
Since f2a3b9c the noise decks keep only what they read: div_noise.sp and ref_noise.sp each
`.noise` without its per-device spectra (none was read), osc_noise.sp each point's spectra
plot destroyed once written. Held, those vectors slowed every later measure, alter and let
of the run (div_noise.sp at tt, by hand in the blocks bench's run folder, side by side: 52 s
against 29 s). In the blocks bench (`signoff sim`, one core beside other runs; schematic)
the three jitter decks took 45 / 63 / 68 s at tt / ss_hot / ff_cold at 8973918 and 39 / 45
/ 38 s at f2a3b9c, osc_noise.sp 14 / 16 / 16 s and 9 / 12 / 13 s, with every figure and
every density file the same.

## The bridge taps: `benches/taps_noise.sp`

The varactor bridge's four nodes sit on the taps vbp and vbn through 5 kΩ rppd (page
"Oscillator", the bank), and the taps are vbp, vbn = vcmc ± It·Rt from one current It
(`cells/bias.spice`: It = Iv + vcmc/Rx, sunk from np and sourced into nn, each through
Rt = 14.1 kΩ, np and nn held at vcmc by an amplifier, then 10 kΩ and 3 pF to the tap, a pole
at 5.3 MHz). Noise common to the two taps cancels in the bridge like the lines' common
mode; but the noise of It and of the mirrors that make it (Iv's source and its copies into np and nn) moves vbp up and vbn
down together, and that difference tunes the tank as −vd does, with the full Kv (the sign
and gain in "The loop and the transfers"). Neither older deck sees it: `osc_noise.sp` holds
the lines and sees the taps only as current through the coupling caps at a frozen point of
the cycle (no parametric path), and `pump_noise.sp` reads v(fvtp, fvtn) alone.

    benches/run_deck benches/taps_noise.sp -c CORNER -o DIR -p vd0=VD -p band=B

Plain ngspice, Sparse solver, one thread, about 1 s: the real `bias` with the `vco` (core,
bank at the lock band, coil) on its taps and on ibn_vco, en high, the bias's other outputs
into diode stand-ins (as `osc_noise.sp` loads them), the lines held by bench sources at the
lock point VDD/2 ± vd0/2 (their noise is `res`; a line reaches a tap only through its two
varactors, at most 0.2 pF of the 3.7 pF a tap carries, so held lines and lines on the filter
load the taps alike within about 5 %), the tank at its DC point (the coil holds it at vdd,
a few ohms below 100 MHz), so each tap carries its two bridge nodes'
350 fF behind 5 kΩ beside its 3 pF. `.noise` of v(vbp, vbn) from 10 kHz to 100 MHz at ten
points a decade gives `taps.tsv` (`f_hz psd`, V²/Hz one-sided, the unit and grid of
`res`'s vd_idle.tsv), and a second `.noise` at 1 MHz alone each device's share
(`taps_1mhz.raw`, ranked by `jitter.sh` into `taps_devices.tsv`: device, V²/Hz, %). Figures:
`taps_noise_v_rthz_1mhz` (and `_10khz`, `_10mhz`), the taps' DC points, and from jitter.sh
`taps_noise_bias_share_pct` (the bias cell's devices' share at 1 MHz). It is an ESTIMATE:
small-signal about the lock's DC point, without the tank's swing on the bridge nodes.

### Figures (estimates)

Run **blocks-taps**: `signoff sim signoff/pll.toml blocks --corner tt,ss_hot,ff_cold
--samples 0 -j 3 --out build/sim_taps_3fa0d94` at commit 3fa0d94 (this source in; three
runs side by side, 18.4 / 20.8 / 21.1 minutes beside other work on the machine), schematic,
the shaping and integral by the model. Every other figure of that run equals CI's at d21d5aa
(README's results: the tuning, spur, bandwidth, peaking, lock time, pushing, divider
margin, trim, compliance, settled check and the oscillator's phase noise, the five older
shares below to their printed digits; osc_table_df 0 MHz at every corner).

| Corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band, vd; Kv; bandwidth at the trim code (jitter) | 3, −0.039 V; 246 MHz/V; 3.04 MHz | 3, +0.334 V; 188 MHz/V; 2.70 MHz | 4, +0.286 V; 208 MHz/V; 3.43 MHz |
| taps' DC points vbp, vbn (vcmc) | 0.984, 0.220 V (0.600) | 0.937, 0.207 V (0.570) | 1.014, 0.254 V (0.631) |
| v(vbp, vbn) at 10 kHz | 356 nV/√Hz | 413 nV/√Hz | 313 nV/√Hz |
| v(vbp, vbn) at 1 MHz | 132 nV/√Hz | 155 nV/√Hz | 114 nV/√Hz |
| v(vbp, vbn) at 10 MHz | 43.3 nV/√Hz | 32.5 nV/√Hz | 51.0 nV/√Hz |
| against the filter's at vd, 1 MHz (res, 33.3 / 40.6 / 28.0 nV/√Hz) | 4.0 × | 3.8 × | 4.1 × |
| leading devices at 1 MHz, % of the density | XMVW 27.0, XMVA 19.7, XMVX 16.2, XRV 4.2, XMVN 4.1 | XMVW 26.8, XMVA 18.2, XMVX 14.1, XRV 4.5 | XMVW 27.3, XMVA 20.3, XMVX 17.7, XMVN 4.2 |
| the bias cell's devices, % at 1 MHz (bank, core: the rest) | 99.999 | 99.998 | 99.999 |
| jitter, taps alone, closed loop (`jitter_estimate_taps_ps`) | 0.605 ps | 0.568 ps | 0.410 ps |
| taps' share of the output density at 1 MHz (pn_by_source) | 77 % | 69 % | 58 % |
| L at 1 MHz from the taps alone, free-running: S_t (Kv / 1 MHz)² / 2 | −92.8 dBc/Hz | −93.7 dBc/Hz | −95.5 dBc/Hz |

Reading them (estimates). The leading three are the chain that makes np's half of It: XMVW
(16u/8u PMOS, a quarter of Iv from pv) into the diode XMVX (2u/4u), whose copy XMVP (W/L 3.88
times XMVX's) sinks Iv from np: the quarter branch's channel noise reaches np multiplied by
3.88 and flows through Rt. At 1 MHz it is mostly channel thermal noise: of XMVW's
4.7e-15 V²/Hz at tt, 81 % its drain's thermal part, 18 % its induced gate noise, 1 %
flicker; of XMVX's 2.8e-15, 74 %, 17 % and 10 % (run **taps-tt**: `benches/run_deck
benches/taps_noise.sp -c tt -p vd0=-0.0386 -p band=3` by hand, its per-mechanism vectors;
its total density equals blocks-taps' at tt to seven digits). XMVA, Iv's source, and XRV
move pv, and with it both copies, into nn (XMVN) and into np (through XMVW, XMVX, XMVP), so
It rises on both sides at once: the direction the bridge does not cancel. Above the tap filter's pole the density falls (43 / 33 /
51 nV/√Hz at 10 MHz), so the taps' share sits inside and near the loop's bandwidth, where
the loop passes a vd-like source as 2π Kv/(s T) and then in full. The L from the taps alone
(last row) is the free-running oscillator's phase noise that this path adds beside the
frozen-point figure (−102.1 / −99.9 / −98.3 dBc/Hz): together −92.3 / −92.8 / −93.7 dBc/Hz
at 1 MHz (model arithmetic on blocks-taps' figures; the row osc_phase_noise reads
`osc_noise.sh`'s figure alone, which has no parametric path). The gain of one is the
bridge's symmetry, not a measurement: a short oscillator run with a small differential tap
step, to confirm it on transistors, is not built.

## The assembly: `benches/jitter.sh`

    bash benches/jitter.sh OUTDIR CORNER PARAMS TUNING TRIM VCO_PSD

takes the lock point from `pllmodel response` (lock band and vd) and the pump's duty
d = overlap_s · fref from PARAMS, runs `pump_noise.sp` at the lock point beside
`div_noise.sp`, then `ref_noise.sp` and `taps_noise.sp` (at the lock band and vd), writes
`ref.psd` and `div.psd` (`pllmodel edge-noise`) and the taps' device shares at 1 MHz
(`taps_noise/taps_devices.tsv`), and runs `pllmodel jitter` with `vco:VCO_PSD`, `ref`,
`div`, `pump:pump_on.tsv --pump-duty d`, `res:vd_idle.tsv`, `taps:taps.tsv`, `--require
vco,ref,div,pump,res,taps` and `--trim TRIM`, dumping the densities by source to
`OUTDIR/pn_by_source.tsv`. It prints every figure and last `jitter_ps`, the integrated
10 kHz to 100 MHz jitter with all six sources, an ESTIMATE; without VCO_PSD, or with any
source missing from the result, it fails and prints nothing (checked by hand at tt on
blocks-taps' outputs with copies of the taps deck that write a garbled `taps.tsv` and none:
exit 2, nothing on stdout, `pllmodel jitter` naming the file).
The blocks bench calls it at every corner after its model step, with the oscillator's
density from its settled run (`benches/osc_noise.sh`), and prints `jitter_ps`; there
JITTER_JOBS=1 runs the decks one after another (a bench has one core).

With all six sources (**blocks-taps**: `signoff sim signoff/pll.toml blocks --corner
tt,ss_hot,ff_cold --samples 0 -j 3` at commit 3fa0d94; schematic and model; every figure an
ESTIMATE), and beside it **CI** at d21d5aa (`.ci/run`, the same bench before the taps were a
source: five sources):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_ps, 10 kHz-100 MHz, all six sources (blocks-taps) | 0.695 | 0.702 | 0.517 |
| bridge taps' share (taps; blocks-taps) | 0.605 | 0.568 | 0.410 |
| oscillator's share (vco; both runs) | 0.185 | 0.268 | 0.242 |
| pump's share (both runs) | 0.233 | 0.255 | 0.167 |
| filter resistors' share (res; both runs) | 0.161 | 0.158 | 0.106 |
| dividers' share (div; both runs) | 0.054 | 0.084 | 0.038 |
| reference path's share (ref; both runs) | 0.019 | 0.032 | 0.013 |
| jitter_ps, five sources (CI at d21d5aa) | 0.343 | 0.412 | 0.315 |
| output phase noise at 1 MHz (in band), dBc/Hz (blocks-taps) | -97.2 | -96.6 | -99.9 |
| the same, five sources (CI at d21d5aa) | -103.6 | -101.6 | -103.7 |
| free-running oscillator at 1 MHz, dBc/Hz (`osc_noise.sh`, both runs) | -102.1 | -99.9 | -98.3 |

The row jitter (at most 1.5 ps) and its stretch (1.2 ps) are met at every corner, and the
architecture's budget of 0.8 ps (own row jitter_budget) with 0.10 ps left at ss_hot (0.702
ps); the architecture's -105 dBc/Hz for the oscillator at 1 MHz and for the output in band
are missed at every corner (own rows osc_phase_noise and inband_phase_noise, on
`signoff/pending`). The bridge taps lead both the jitter and the in-band phase noise at
every corner (77 / 69 / 58 % of the output density at 1 MHz); the oscillator's tail gate
filter leads the frozen-point figure of the free-running oscillator ("The oscillator", and
the design failures, "Oscillator", phase noise over the budget), which the taps' parametric
path (−92.8 / −93.7 / −95.5 dBc/Hz free-running, above) would pass. The blocks bench's
jitter steps (osc_noise.sh and jitter.sh) took about 75 s of CPU a corner in CI; in
blocks-taps jitter.sh took 55 / 57 / 66 s, the taps deck about 1 s of it.

### With the taps' 6 pF, on the extracted bank (CI at c24bcf3)

Since commit 54fffca a 6 pF cmim stands across the taps (`cells/bias.spice`): the taps'
difference sees 10 kΩ against 3 pF + 2 × 6 pF, a pole at 1.06 MHz, and the common mode keeps
its 5.3 MHz. Since ead6ea8 the benches also run on the drawn bank's extraction, which moved
the lock points (ss_hot now in band 1 at -0.311 V, Kv 227 MHz/V, where the taps weigh
more), so the figures below change for both reasons. **CI** at c24bcf3, extracted bank,
the rest schematic; every figure an ESTIMATE:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock band, vd; Kv | 2, +0.117 V; 205 MHz/V | 1, -0.311 V; 227 MHz/V | 2, -0.200 V; 223 MHz/V |
| v(vbp, vbn) at 10 kHz / 1 MHz / 10 MHz, nV/√Hz | 356 / 97.6 / 10.5 | 413 / 103 / 7.6 | 313 / 91.4 / 12.8 |
| jitter_ps, 10 kHz-100 MHz, all six sources | 0.476 | 0.593 | 0.436 |
| bridge taps' share | 0.335 | 0.451 | 0.327 |
| oscillator's share (vco) | 0.212 | 0.156 | 0.186 |
| pump's share | 0.217 | 0.281 | 0.179 |
| filter resistors' share (res) | 0.136 | 0.194 | 0.122 |
| dividers' share (div) | 0.054 | 0.083 | 0.037 |
| reference path's share (ref) | 0.019 | 0.032 | 0.012 |
| output phase noise at 1 MHz (in band), dBc/Hz; the taps' part of the density | -99.6; 58 % | -97.8; 66 % | -100.2; 64 % |
| free-running oscillator at 1 MHz, dBc/Hz (`osc_noise.sh`) | -101.2 | -105.5 | -102.0 |

At ss_hot's lock point the cap alone took the taps' density at 1 MHz from 155 to 103
nV/√Hz and their share from 0.715 to 0.451 ps (the blocks bench at ead6ea8 without it, then
`benches/taps_noise.sp` and `pllmodel jitter` on that run's other sources with it; design
failures, "Jitter estimate: the bridge taps left out"). jitter_budget (0.8 ps) holds with
0.21 ps left at ss_hot; the in-band row is still missed at every corner: at 1 MHz a pole at
1.06 MHz takes only 3 dB, and the taps still lead. A pole far under 1 MHz needs a start-up
path (the taps must settle inside the 1.28 us of bias settle and preset; with the 6 pF they
take 656-1012 ns over the corners and crossings), or It's noise must reach both taps alike.

## Phase-noise plot by source

`benches/pn_plot.sh DUMP PNG [LABEL]` (gnuplot) draws L(f) in dBc/Hz of each source's
share at the output and of the total from a `--dump` file, labelled an estimate.
`make plots PN_DUMP=OUTDIR/pn_by_source.tsv` (doc/plots/make_plots.sh; default
build/jitter/tt/pn_by_source.tsv) writes doc/plots/phase_noise_by_source.png, and skips it
when the dump's oscillator density (OUTDIR/vco_source.txt, written by jitter.sh) is a
stand-in of tests/cases. The committed plot is the worst corner's, ss_hot, from the blocks
bench of CI at c24bcf3 (its jitter/pn_by_source.tsv, drawn by `benches/pn_plot.sh`; the
extracted bank, the taps' 6 pF): all six sources, the bridge taps still leading from about
150 kHz to 3 MHz.

## Not built yet

- The bridge taps' gain on transistors: `taps` takes v(vbp, vbn) as −vd with the gain of
  one that the bridge's symmetry gives; a short oscillator run with a small differential
  tap step (against the same step on vd) would confirm it, body bias and all.
- The taps made quieter (their differential noise filtered far below the loop's bandwidth,
  or the taps derived so that It's noise is common to both) and the oscillator's tail gate
  filter: no circuit has changed with the sixth source.
- The taps' parametric path in the free-running oscillator's own figure (`osc_noise.sh`,
  the row osc_phase_noise): it stays the frozen-point estimate; the taps' share of it is
  the arithmetic above.

- The oscillator's common-mode ISF in the product: common-mode kicks in the settled run and
  the devices' common-mode Norton currents at the frozen points (measured once at tt by hand,
  above: 1.0 dB on the tail's and the bias's terms), and the rest of the gap to the tail's
  measured pushing (2.3 dB). Until then those terms read up to 3.3 dB low.
- The detector's latches' and reset's timing noise: in no source yet (its input buffers
  are in `ref` and `div`).
