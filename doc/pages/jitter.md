# Jitter estimate

Random jitter and phase noise on this page are ESTIMATES. ngspice has no periodic noise
analysis and its devices are silent in transient, so the loop's random jitter cannot be
read from a simulation of the loop: it is estimated from small-signal noise densities
(`.noise` at a bias point, and later the oscillator's impulse sensitivity), each shaped to
the output phase by the loop model's linear transfer functions and integrated from 10 kHz
to 100 MHz. The jitter of a noiseless transient is never given as random jitter.

This page is the estimate's first part: the shaping and the integral in the model
(`pllmodel jitter`, model/loop/noise.hpp), and the pump's and the filter's densities from
`benches/pump_noise.sp`. The row the specification sets (integrated jitter at most
1.5 ps rms at the worst corner) stays pending until every source is in; see "Not built
yet" below.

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

`pump` and `res` are one path: (2π/(2 Icp)) H = 2π Kv Z/(s (1 + T)), and a current density
S_id gives the open-circuit vd the density S_id |Z|²; the tests hold the two within 0.5 %
of each other at every frequency (test_noise.cpp, noise_pump_and_res_agree_through_z).
Sources are taken as independent: S_out = Σ S_x |X|².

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
                    [--trim K] [--pump-duty D] [--dump FILE]

PARAMS and TUNING are the corner's `model.params` and `tuning.tsv` (as `pllmodel
response` takes them). Each kind at most once. A source file is text: a header line
`f_hz psd`, then one row a line, `f psd`, frequencies rising and above 0, densities above 0
in the kind's unit (table above); blank lines and lines starting with `#` are skipped. A
missing file, a wrong header, a garbled or short row, fewer than two rows, a density that
does not cover [f1, f2] (and 1 and 10 MHz, where the phase noise is printed), f1 ≥ f2, an
unknown kind or a kind given twice: the command prints nothing on stdout and exits 2.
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

## Not built yet

- The oscillator's phase noise: its impulse-sensitivity function from 20 to 50 small
  charge kicks in one transient, and `.noise` of its devices at the cycle's bias points,
  combined as in "A general theory of phase noise in electrical oscillators" (A. Hajimiri
  and T. H. Lee, IEEE Journal of Solid-State Circuits, 1998). The oscillator follows "On-chip
  voltage controlled oscillator for clock data recovery systems" (S. Jayaraman, M.S.
  thesis, 2009), whose section 3.5 names the tail's flicker noise, up-converted to close-in
  phase noise, as the mechanism its long tail device and tail capacitor address: the
  oscillator's part must show that source separately. That thesis's oscillator reaches
  −103 dBc/Hz at 1 MHz, the architecture's budget for this one −105 dBc/Hz.
- The reference buffer's and the dividers' `.noise` (the `ref` and `div` sources).
- The locked row `jitter_ps`: no bench prints it until every source above is in; the
  command's figures are named `jitter_estimate_*` for that reason.
- The phase-noise plot by source (from `--dump`).
